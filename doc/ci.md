# CI on two cores

Every machine that runs empix is guaranteed only 2 cores, and CI runs on the machine that submits the change. `.ci/run` must therefore end within 60 minutes on 2 cores, and the project holds it to a budget of core-minutes, the user and system time of everything that the run starts. For the SKY130 channel alone, as it stands, the run must end within 30 minutes and 50 core-minutes, which leaves room for the SG13G2 channel and the two OTAs. `.ci/run` prints each part's wall, user and system time as the part ends, `make test` prints every test's duration and, at the end, the ngspice CPU time of the study runs by deck, and `signoff run` prints each check's time.

| Part | Budget, core-minutes |
| --- | --- |
| Tables that CI uses, both kits | 8 |
| Tests, both kits | 30 |
| Sign-off, each kit, channel and OTA with their faults | 25 |
| Agreement, each kit | 4 |
| Paper sweep, views and the rest | 4 |

## Tables

CI builds only the tables that it reads (`make ci-tables`, see `doc/tables.md`): the channel's devices at every width, at the process and temperature of the locked corners (tt at 27 C, ss at 85 C and ff at -40 C), and the kit's `[[sweep.ci]]` entries. That is 38 of the 90 SKY130 tables and 10 of the 18 SG13G2 tables. `make tables` still builds every table for sizing, and a build keeps a table whose stored deck matches the one it would run.

## Time steps of the transients

ngspice caps its step at the smaller of the print step and a fiftieth of the run when no maximum step is given, so `tran 0.2n 20u` takes at least 100,000 steps. The charge, noise and supply benches and the study decks with a charge pulse give the maximum step explicitly and let the truncation error set the steps below it. The start-up bench and the power-up study keep their print step as the cap, and the DC-state study raises its cap partway:

| Stretch | Maximum step |
| --- | --- |
| A charge pulse and its shaped peak, to 600 ns | 2 ns |
| A supply or VSS step watched for 3 us | 5 ns |
| An undershoot tail watched for 20 us | 5 ns |
| The overload's 20.6 us, whose 9 ns residual window needs samples | 2 ns |
| The power-up study's late charge, held by source edges every 4 ns | about 1.6 ns |
| The DC-state study's releases, to 150 us | 5 us (as before) |
| The DC-state study's quiet stretch, 150 us to 3 ms | 60 us |
| The start-up ramps, judged 5 ms after arrival | 5 us (as before) |

The peak value is read from the highest sample, and its time where the slope (`deriv`) falls through zero within 3 ns of that sample, so the peaking time no longer moves in steps of 0.2 ns. A window that closes while the output still rises has no such zero, and the measure fails. `tests/test_peak_reading.py` reads a charge through poles of 100 ns and 25 ns in this way and holds the peak and its time within 0.2 % of the hand figures (15.749 mV at 46.21 ns), and checks that such a window fails. The start-up bench keeps its 5 us step, because its settling times are read from the samples, and a 10 us step moved one of them by 8 % at tt.

The change was judged against the old 0.2 ns steps with `signoff sim` on the extracted channel, at the five sign-off corners and over the 30 mismatch samples at tt (commit 331448c against the benches of 23aad0c). No figure of any run moved by more than 0.09 %:

| Figure | Largest change, five corners | Largest change, 30 samples |
| --- | --- | --- |
| Peak | 0.015 % | 0.012 % |
| Peaking time | 0.088 % | 0.084 % |
| Power | 0 | 0 |
| ENC | 0.015 % | 0.012 % |
| Supply step | 0.025 % | 0.026 % |

The three benches took 168.6 s of CPU time at the five corners before and 37.8 s after, and 1025.6 s over the 30 samples before and 209.0 s after.

The study decks took the same steps and the same reading of the peak. Against the old steps, in the runs of 331448c and of the helper branches, every peak, level and ENC moved by under 0.07 %, and every peaking time and time of the undershoot's low by at most 0.20 %, the largest on the reverse-leakage study at ff_cold, where the old value was the highest sample on the 0.2 ns grid. Three kinds of figure moved more:

| Figure | Change | Why |
| --- | --- | --- |
| The overload's residual, about 0.018 mV | under 0.1 uV | a figure near zero, judged against its 0.1 mV limit |
| The power-up study's late peaking time | up to 1 ns (1.2 %) | `meas` keeps 7 digits at 5.5 ms, so the time moves in steps of 1 ns, and a parabola through the written samples moved by at most 0.06 ns; no test judges it |
| The DC-state study's drift of still-moving starts in the planted `vbp_latch` at ss_cold_low | up to 0.47 mV (2.5 %) | the drift of a start that moves at 3 ms, integrated in longer steps; the levels of those starts moved by up to 1.7 mV on OUT and 0.2 mV on IN and csa_out |

The DC-state study pauses each release transient at 150 us with a stop condition and resumes it with `nostepsizelimit` set, so that the trajectory up to 150 us is the one it had, and the steps then grow to 60 us. A cap of 20 us or 50 us over the whole run instead sent one start of the planted `vbp_latch` at ss_cold_low into another state. ngspice reports such a pause as an interrupted simulation, so the study runner accepts that line only within three lines of the stop condition's message and only when a `resume` carries the transient on, and refuses a pause that is never resumed. At the seven corners and in the three planted runs that the study makes, the states found, their starts and every verdict are the same. Two starts of the planted latch at ss_cold_low drift by 0.83 mV against the study's 1 mV limit, so a start that close to the limit at a corner not run could read otherwise with the longer steps.

The power-up study holds its steps near the late charge with source edges every 4 ns instead of every 0.1 ns. Its settling times and levels are the same, and its late peak moved by at most 0.03 %.

## Shared runs

A study that needs several values of one parameter at one corner runs them in one ngspice run, in a loop with `alterparam` and `reset`, and prints each figure with the value as a suffix (`low_mv_100p`, `peak_mv_12500f`). The undershoot study runs both leakages of a corner in one run, and the reverse-leakage study its eight magnitudes. A test of each checks that a garbled or missing figure of one value fails the whole run.

The start-up row of the operating point's supply current runs the start-up bench with `ramped = 0`, which stops after the operating point, so the two faults planted against that row cost no transient. The other start-up rows still run every ramp.

## Agreement

`empix agree` runs the four benches at three corners on the schematic and on the extracted netlist, and the charge, noise and supply benches over 30 mismatch samples at tt on the extracted netlist, each run on one core in a pool that follows `nproc`. The part took 5.2 core-minutes in the run of 91e2821. Run alone on the extracted netlist at the start of this work (72089c4 with the first parasitic changes), the samples of charge, noise and supply took 55, 72 and 128 core-seconds, about 4.3 core-minutes in all, and nothing can be left out of them, because the specification's sampled rows take 30 samples. The two planted tables swaps run `empix agree --netlist schematic --bench core`, because signoff runs a fault's command on the clean copy as well. With the first swap still on the whole comparison, the faults took 448 s in the run of a7e7cf2, against 123 s in that of f695ea2 and 112 s in that of 91e2821.

## Measured parts

The README holds the times of each part of `.ci/run` on 2 cores, before (commit 331448c) and after (commit b747158). The study table below comes from the run of 94b3f63, whose studies took 769.5 s; those of b747158 took 726.4 s in 188 runs. The tests' durations as pytest prints them say little about their cost, because the first test that asks the shared pool for a run waits for every run that the selected tests will need (`test_enc_terms_against_ngspice` took 2697.7 s before and 298.0 s after, as pytest printed its call). The summary that `make test` prints instead gives the ngspice CPU time of each study:

| Study | Runs before | CPU before, s | Runs after | CPU after, s |
| --- | --- | --- | --- | --- |
| undershoot | 20 | 3150.7 | 10 | 148.7 |
| overload | 4 | 657.8 | 4 | 70.7 |
| dc_states, with the three planted runs | 10 | 532.7 | 10 | 301.4 |
| power_up | 6 | 387.9 | 6 | 71.7 |
| reverse | 48 | 240.7 | 6 | 55.4 |
| pulse | 26 | 129.6 | 26 | 32.5 |
| supply (swapped poly) | 12 | 77.5 | 12 | 13.5 |
| vss_step | 2 | 75.8 | 2 | 5.3 |
| charge | 21 | 37.7 | 21 | 10.8 |
| pulse_lines | 6 | 30.6 | 6 | 8.0 |
| enc | 13 | 29.9 | 13 | 10.6 |
| headroom | 30 | 18.9 | 30 | 22.7 |
| the rest | 22 | 31.5 | 39 | 18.2 |
| in all | 220 | 5401.3 | 185 | 769.5 |

The column before comes from a profile of the tests of 331448c on six cores, with each ngspice run timed by `/usr/bin/time`, and the column after from the summary of the run of 94b3f63 on 2 cores. The DC-state search is now the largest study, at 30 s to 36 s a corner.

One run of a sign-off bench at tt on the extracted channel, through the study runner and timed by `/usr/bin/time`, took in CPU seconds with the benches of 331448c (before) and of 23aad0c (after):

| Bench | Before | After |
| --- | --- | --- |
| charge | 6.3 | 1.7 |
| noise | 8.7 | 2.1 |
| supply | 22.0 | 3.5 |
| startup (four ramps) | 14.7 | unchanged |
| startup, operating point only | | 1.2 |
| compliance | 1.2 | 1.2 |

The power-up study still runs the charge bench on the extracted channel at tt, which the sign-off also judges, because the tests run before the sign-off in CI and the run costs under 2 s.

## Pools

Every pool takes its size from the cores that the process may use (`nproc`, `os.sched_getaffinity`): the tables' builds, the tests' study pool and `empix agree`. Each ngspice run uses one thread.
