# Prediction and agreement

`empix predict KIT` predicts every row of the channel's specification from the gm/ID tables, without simulating the channel, on the schematic and with the layout's parasitics (`doc/parasitics.md`), and the spread of the mismatch rows (`doc/mismatch.md`). `empix agree KIT` then simulates the schematic and the extracted netlist with `signoff sim`, and 30 mismatch samples on the extracted netlist, and judges each predicted figure against the simulated one. You run them as

    empix predict sky130
    empix agree sky130

once the tables are built (`make tables`). The prediction is written to `build/KIT/predicted.json` and the agreement table to `build/KIT/agreement.md`.

## The chain

The prediction reads every instance of `cells/KIT/channel.spice`, groups the equal units by their role in the channel and refuses an instance that has no role or a group whose units differ. Each transistor group is read from the table of its own unit width, because SKY130's models are binned in W (`doc/tables.md`). The passives are measured once per corner by a short ngspice run of one unit each. The MIM unit gives its capacitance, and each poly strip (the 35 um strips of R_SH and the header filters, and the 6 um strip of R_I) gives its resistance, its capacitance to substrate and its noise.

The operating point is solved in the order the bias flows:

1. The header gates from their diodes at IREF_CSA and IREF_SH.
2. VBP from the header copy, the NMOS mirror and the long PMOS diode.
3. The IREF_FB diode on its pin, and the replica core with its input tied to its output, fed by the IREF_FB mirror through the R_FED replica's diodes.
4. The CSA core through its header and the node VX, with the leakage's drop across the R_FED string.
5. The shaper core, with its input and output at one level through R_SH.

Each core current is found where the header's current equals what the NMOS stack and the biased input PMOS pass. The R_FED string is walked down from IN one unit at a time, each unit at its own V_GS, V_DS and V_SB and at the leakage current, and the CSA core and the string are solved in turn until csa_out settles. Every unit is taken to carry the whole leakage. In ngspice each unit loses about 1 pA to its junctions, and the last one passes 7 % less than the first.

The strip sinks IREF_FB from its pin, and a 1:1 PMOS mirror turns it around into the R_FED replica. The mirror's output (fbg) is found where its current, read from the table at its own V_DS, equals what the replica's diodes pass on top of the replica core. The replica core carries that current as well, so the two are solved in turn until fbg settles. The output sits 0.36 V to 0.37 V below VDDA at tt, ss_hot and ff_cold and carries 1.50 nA to 1.52 nA there. At ss_cold_low it sits only 0.12 V below VDDA and carries 1.36 nA, and at ff_hot it carries 1.71 nA. The chain therefore reads the mirror's current from the table rather than taking it as IREF_FB. `tests/test_chain.py` holds the pin and fbg within 2 mV, and the mirror's current within 2 %, of the channel's own .op at tt, ss_cold_low and ff_hot. The current agrees within 0.1 %. The test holds the mirror at ngspice's replica level, because at ss_cold_low the CSA input device sits below the noise tables' 0.1 V and the whole bias cannot be solved.

The units sit at 3 mV to 13 mV at tt, inside the first two 10 mV steps of the tables' V_DS grid, where a plain lookup fails. The table holds only the junction leakage (under 1 pA) as I_D at V_DS = 0, and I_D is read on a log scale, so it reads 41 % to 97 % low in the first step and 5 % low in the second. g_m and g_mb vanish at V_DS = 0 and read 9 % to 15 % low at the units. Each unit is therefore read as follows, and `tests/test_chain.py` holds every unit within 2 % of its own direct .op:

| Quantity | How it is read | Against a direct .op at tt |
| --- | --- | --- |
| I_D | Integral of g_ds from V_DS = 0, taken as an exponential over each step | within 1.0 % |
| g_ds | Table, on a log scale | within 0.7 % |
| g_m, g_mb | I_D times g_m/I_D and g_mb/I_D, read no lower than the first step | within 1.1 % |
| Capacitances | Table | within 1.2 % |
| White noise | 4kT g_ds0, with g_ds0 at V_DS = 0 and the unit's own gate and source levels | 6 % to 23 % above ngspice |

The white noise cannot come from the noise tables, because they start at V_DS = 0.1 V. The error is greatest for the bottom unit, whose noise barely reaches IN in the shaping band.

Every transistor group then enters a nodal network with its g_m, g_ds, g_mb, its capacitance matrix and its white and flicker noise. The replica core, the IREF_FB mirror and the R_FED replica are part of it, and each unit of R_FED is a transistor on its own node with its gate on fbg. The strip's sinks are ideal currents and have no stamp, so the IREF_FB pin is held by the mirror's diode alone, and fbg by the mirror's output, the replica's diodes and the string's gates. The network also holds C_DET, C_F, R_I in series with C_DIFF, C_SH, each poly strip of R_I, R_SH and the header filters with half its substrate capacitance at either end, and the filter capacitors to VDDA. R_I C_DIFF is the shaper's integrating pole, and the channel has no C_I on OUT.

Every bench loads OUT with the discriminator's input, and the network holds it as the benches do: C_AC (50 fF) from OUT into C_DIN (10 fF), and the 1 GOhm restorer from that node to a DC level, which is AC ground, with its 4kT/R. The figures come from that one network:

| Figure | How it is found |
| --- | --- |
| Peak and peaking time | Response to 1/3 fC landing on IN, stepped by the matrix exponential |
| ENC | Output noise over 100 Hz to 1 GHz (the noise bench's band) by the adjoint method, over the output per electron, in three terms: parallel (leakage shot noise, R_FED, the replica core, the IREF_FB mirror, the R_FED replica, R_SH and the restorer), series white (with R_I) and 1/f |
| Power | VDDA times the sum of the branch currents of the solved bias, which include IREF_FB through its diode and the mirror's output current into the replica core |
| Supply step | Response at OUT to a 10 mV step on VDDA, with 1 pF on each reference pin (on the IREF_FB pin, not on fbg) and VCN fed through 20 kOhm, over the output per electron |
| Input DC level | The solved voltage of IN at 100 pA |
| R_FED and tau_F | The string's resistance at DC from csa_out with IN held, and R_FED C_F |
| K_v | \|v(csa_out)/v(IN)\| at 10 Hz for a current into IN, with the feedback in place |
| GBW | K_v times the -3 dB frequency of that gain |
| Unity-gain frequency | Where that gain falls through 1 |
| C_IN and charge collection | K_v C_F, and C_IN / (C_IN + C_DET) |
| Area | Footprints of the transistors, strips and MIM units, the larger of the device floor and the MIM floor, times a routing factor |

The capacitance matrix is stamped whole, as the charge of gate, drain and source against the voltage of each over the body (`doc/tables.md`). It is not symmetric, and plain capacitors between terminals would lose its charge split. With plain capacitors the node between the CSA's input device and its cascode (n1c) fell to 0.40 of v(IN) at 10 GHz, where ngspice holds it near 1.14, and the unity-gain frequency came out 19 % to 25 % low. With the whole matrix n1c follows ngspice within 0.5 % from 10 MHz to 10 GHz at tt.

The string is not reciprocal, because each unit's g_m and g_mb act on its source. Seen from csa_out with IN held, R_FED is 232.5 MOhm at tt with 100 pA of leakage. This is the resistance that sets the CSA's transimpedance at DC and tau_F (3.5 us). Seen from IN with csa_out held, it is 1236 MOhm. `empix predict` prints both, with the leakage's drop (48.7 mV at tt). These figures are from the run of 7d9bf96. In the run of 13ab738 a .ac of the channel deck gave a transimpedance of 240 MOhm against the chain's 233 MOhm, and the sum of the units' 1/g_ds (551 MOhm in ngspice) was neither of the two.

Because the string is spread over its units and fbg is free, the core's gain followed ngspice at high frequency in the run of 13ab738 (0.709 at 1 GHz at tt). Each unit has 30 MOhm to 150 MOhm between its ends, so at these frequencies only the end units' share of the string's 11 fF of gate capacitance reaches IN and csa_out. The replica header's gate (60 fF at tt) loads hgc. With the replica left out of the network, the supply step read 119 e- at tt rather than 106 e- in that run.

Beside the parallel term, `empix predict` prints the formula 0.92 t_p (2 q I_det + i_n^2), with i_n^2 the string's noise current into a held IN at DC, and the weight of the real shape that takes the place of 0.92. That weight is 0.924 for two equal poles and 1.064 for the built shaper at tt, whose poles are unequal and whose CSA output decays with tau_F. With the real weight the formula gives 16.80 e- at tt against the network's 20.09 e- (run of 7d9bf96), because the string's noise current into IN is not white. In the run of 13ab738 it rose from 4.4e-29 A^2/Hz at DC to 8.6e-29 A^2/Hz at 1 MHz, where the gate capacitance holds the inner nodes and the top unit's noise reaches IN undivided. The replica's white noise reaches IN through the string's gates and is counted in the parallel term, of which the R_FED replica alone adds 4.5 e- in quadrature at tt. The IREF_FB mirror's noise reaches fbg and is counted in the same term. Its output device adds 2.2 e- and its diode 1.3 e- in quadrature at tt.

The area's routing factor, 1.18, came from the SKY130 layout of 772a946 (2030 um2 against 1721 um2 of device and strip footprints). The layout of 7d9bf96 covers 2392 um2 against an estimate of 2170 um2, 9 % under and inside the stated 25 %, so the factor no longer fits the layout by construction. The SG13G2 layout will be its first test on another kit.

The pulse is linear. The charge bench at tt with a tenth of the charge peaks at 90.31 ns with 9.941 mV in ngspice, where the chain gives 90.25 ns and 9.945 mV. At the full 1/3 fC the CSA output steps by 21 mV and OUT by 99 mV, which are not small against U_T, and ngspice peaks 1.5 ns later and 0.5 % lower. The tail and the undershoot are not predicted.

## Hand figures

`tests/test_chain.py` compares each kind of figure with a hand calculation. The figures below are from `make test` in the clean-clone run of `.ci/run` on commit 7d9bf96.

| Case | Chain | By hand |
| --- | --- | --- |
| Ideal CR-RC, two equal poles of 100 ns | peak 1/e of the ideal step at 100 ns | 1/e at tau |
| Ideal CR-RC, 100 ns and 25 ns, in both orders | peak at 46.21 ns | ln(4) tau_1 tau_2 / (tau_1 - tau_2) |
| Shot noise of 100 pA on the ideal CR-RC | 10.738 e- | sqrt(e^2/8 t_p 2qI) = 10.738 e- |
| Leakage term of the channel's ENC at tt | 10.86 e- | sqrt(w t_p 2qI) = 10.86 e- with the real weight w (1.064) |
| CSA output for 1/3 fC at tt | -21.36 mV | -Q/C_F = -22.04 mV with the 15.12 fF unit |
| Power at tt | 17.59 uW | 17.80 uW from the mirror ratios |
| R_FED from csa_out at tt | 232.5 MOhm | U_T (1 - exp(-V_drop/U_T)) / I = 219.4 MOhm |
| IREF_FB mirror's output at tt, ss_cold_low and ff_hot | 1.5181, 1.3626, 1.7058 nA | 1.5178, 1.3626, 1.7050 nA in a direct .op |

The CSA output falls 3.1 % short of Q/C_F, because it settles over about 200 ns while R_FED discharges C_F with tau_F near 3.5 us, and C_IN collects 99.4 % of the charge. The branch currents differ from their mirror ratios because each mirror's output sits at another V_DS than its diode. The hand figure of R_FED treats the string as one long device in weak inversion, whose source passes I_F = I / (1 - exp(-V_DS/U_T)) with g_ms = I_F / U_T, and the chain must agree with it within 10 %. The leakage is the one white source at IN, so only its term is held to the formula. The whole parallel term is held to the same formula with R_FED's noise current at DC as well, and misses it by 20 % (20.09 e- against 16.80 e- at tt) for the reason given above. That case is listed on `signoff/pending` as `empix:study:chain_parallel_formula`.

The same test runs the string alone in ngspice, with its top held at the chain's IN as the CSA holds it, its gates on the chain's ifb and 100 pA drawn from its bottom. With the bottom held instead, the drop would move by 4.4 mV for every mV of csa_out. Each figure must be within 10 %:

| Figure at tt | Chain | ngspice, string alone |
| --- | --- | --- |
| Drop at 100 pA | 48.7 mV | 49.5 mV |
| R_FED from csa_out, IN held | 232.5 MOhm | 224.6 MOhm |
| R_FED from IN, csa_out held | 1236 MOhm | 1226 MOhm |

`tests/test_chain_noise.py` splits ngspice's integrated output noise of the enc study deck at tt on the schematic by generator, groups the generators as the chain groups its sources, and refers each group to the input with ngspice's own gain. The ENC with the strips' 4kT/R is compared with the same deck run on the poly substitute of `tests/test_poly.py`. Each term must be within 10 % of ngspice's. The figures below come from the same run of 7d9bf96.

| Term at tt | Chain | ngspice |
| --- | --- | --- |
| Parallel | 20.09 e- | 19.50 e- |
| Series white | 47.37 e- | 48.05 e- |
| 1/f | 2.27 e- | 2.31 e- |
| ENC with the strips' 4kT/R | 56.35 e- | 56.77 e- |

## Tolerances

The tolerances are the tool's own and `empix agree` prints them with every table. A relative tolerance is taken on the simulated figure, and the input's DC level is judged in millivolts.

| Figure | Tolerance |
| --- | --- |
| Peak, peaking time | 5 % |
| Power | 3 % |
| ENC, supply step, K_v, GBW, unity-gain frequency | 10 % |
| Input DC level | 10 mV |

GBW is K_v f_-3dB rather than the unity-gain frequency, because the two lie far apart in this channel. From a few MHz up the shaper's input stops being a virtual ground, and above the corner of R_I C_DIFF (11 MHz at tt) the CSA's load is little more than R_I. The gain falls slowly, through g_m R_I (7.6 at tt) near 100 MHz, and crosses 1 near 2.7 GHz, far above the 75 MHz of K_v f_-3dB. On that flat slope a small error in gain moves the crossing far, so the crossing is compared as a row of its own.

The same tolerances hold on the extracted netlist, where the prediction carries the layout's parasitics (`doc/parasitics.md`). The mismatch rows are compared over the 30 samples that the specification takes at tt on the extracted netlist. Each sample's mean is judged as its figure. A predicted sigma may stand off the samples' sigma by the sampling error of 30 samples and no more: with 99 % confidence the sigma of 30 normal samples lies within 0.673 to 1.343 of the true one (chi-square with 29 degrees of freedom), so a prediction passes between 0.744 and 1.487 times the samples' sigma. That band catches a factor of 2, but not the loss of a part that carries a third of the variance. The area estimate is compared with the channel's LEF abstract within 20 %.

Every row of the specification must be covered by a line of `empix agree` or be listed as `empix:agree:ROW`. The OTA's two rows are listed, because the OTA is not designed. The area is listed although it agrees, because the estimate's routing factor came from this very layout, and the line is printed as "agrees, listed".

A figure that misses its tolerance fails `empix agree`, unless it is listed on `signoff/pending` as `empix:agree:FIGURE` or `empix:agree:FIGURE:NETLIST` with both figures. A listed row whose figure agrees at every corner fails it as well, so the list cannot go stale. When a bench misses a row of the specification, `signoff sim` exits with 1, and `empix agree` still reads that bench's figures as long as nothing else went wrong, because the row is for the sign-off to judge.

## Noise of the poly strips

ngspice runs the kit's res_xhigh_po as a behavioural resistor whose body is noiseless, and only its heads carry their thermal noise. A measured 35 um strip therefore carries about a thousandth of its 4kT/R, and R_I, whose heads are a larger share, about a two-hundredth. The benches do the same. The prediction keeps the measured noise, so that it can agree with the benches, and prints beside it the ENC with each strip given its 4kT/R. At tt that is 56.3 e- against 51.5 e-, from R_I, R_SH and the header filters together. R_I alone adds 9.3 e- in quadrature with its 4kT/R.

## Planted faults

`tests/faults/tables_swap.patch` swaps the nmos and pmos tables inside the table lookup. `signoff run` plants it in a copy and runs `python3 -m empix agree sky130 --jobs 1 --netlist schematic --bench core` there, which must print the prediction's refusal: a table read for a model must have the model's polarity, and a swapped table has the other. The refusal comes before any bench runs.

The rows would catch the swap as well. `tests/test_predict.py` hands each model its partner's table under the model's own polarity and predicts tt. The input DC level comes out at 447 mV against 509 mV simulated, K_v at 28 against 1376 and GBW at 25 MHz against 75 MHz, each far beyond its tolerance.

`tests/faults/tables_swap_labels.patch` makes the same swap and also relabels each swapped table with the polarity of the model that asked for it, with its drain currents signed to match. The polarity guard then passes, the prediction runs on the partner devices' data, and only the comparison with the simulated rows can catch the swap. `signoff run` runs `python3 -m empix agree sky130 --jobs 1 --netlist schematic --bench core` in the planted copy, which must print `AGREE FAIL: kv at`. K_v is the core bench's miss that is the largest share of its tolerance (98.19 % low at ss_hot and 96.56 % at ff_cold, against 71.76 % for GBW, in a run of the patch on 0544373 with the bench option added). The core bench alone keeps the fault short; with every bench the supply step at ff_cold led, as the table below shows.

With the patch applied to commit 72089c4, `python3 -m empix agree sky130 --jobs 1` missed 26 of its 27 lines, and only the power at ss_hot agreed (2.90 % low). The worst corner of each row is given below. The supply step at tt follows at 17.9 times its tolerance, so the named line leads the next by 0.9 times the tolerance, and the next row, ENC, reaches 12.4 times.

| Row | Worst corner | Predicted | Simulated | Difference | Times the tolerance |
| --- | --- | --- | --- | --- | --- |
| excursion_e | ff_cold | 305.94 | 106.35 | +187.67 % | 18.8 |
| enc_e | ss_hot | 128.41 | 57.216 | +124.43 % | 12.4 |
| kv | ss_hot | 18.551 | 1027.5 | -98.19 % | 9.8 |
| peak_mv | ss_hot | 46.548 | 84.727 | -45.06 % | 9.0 |
| gbw_mhz | ff_cold | 29.851 | 105.71 | -71.76 % | 7.2 |
| unity_mhz | ff_cold | 1029.4 | 3564 | -71.12 % | 7.1 |
| input_dc_mv | tt | 447.02 | 508.83 | -61.81 mV | 6.2 |
| peaking_ns | ff_cold | 83.419 | 66.559 | +25.33 % | 5.1 |
| power_uw | ff_cold | 17.669 | 18.391 | -3.92 % | 1.3 |

## Agreement on SKY130

The table below was written by `empix agree sky130` to `build/sky130/agreement.md` in the run of `.ci/run` on a clean clone of commit 91e2821, which ran it as `make agree` after `make signoff` had ended in SIGNOFF PASS, and is copied here unchanged. The run of f695ea2 gave the same table. Every line agrees. On the extracted netlist the largest differences are K_v at ss_hot, 1.94 % low, and the peaking time, 0.56 % to 0.61 % low. The predicted sigmas stand 1.06 to 1.42 times the samples' sigma, the power's nearest the band's end of 1.487. The area agrees within its 20 % and stays listed, because its routing factor came from this layout.

Made by `empix agree sky130` at commit 91e2821. The simulated figures come from `signoff sim signoff/frontend_sky130.toml BENCH --corner tt,ss_hot,ff_cold --schematic --samples 0 -j 1 --out build/sky130/agree/schematic/BENCH`, `signoff sim signoff/frontend_sky130.toml BENCH --corner tt,ss_hot,ff_cold --samples 0 -j 1 --out build/sky130/agree/extracted/BENCH`, `signoff sim signoff/frontend_sky130.toml BENCH --corner tt --samples 30 -j 1 --out build/sky130/agree/samples/BENCH` for the benches charge, noise, supply, core, and the area from the channel's LEF abstract. A difference is the prediction less the simulated figure, in % of the simulated figure, or in mV for the input DC level. The samples are 30 mismatch samples at tt on the extracted netlist.

| Row | Netlist | Corner | Predicted | Simulated | Difference | Tolerance | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| peak_mv | schematic | tt | 99.57 | 99.381 | +0.19 % | 5 % | agrees |
| peak_mv | schematic | ss_hot | 84.919 | 84.727 | +0.23 % | 5 % | agrees |
| peak_mv | schematic | ff_cold | 116.54 | 116.28 | +0.22 % | 5 % | agrees |
| peaking_ns | schematic | tt | 88.782 | 88.962 | -0.20 % | 5 % | agrees |
| peaking_ns | schematic | ss_hot | 116.24 | 116.53 | -0.25 % | 5 % | agrees |
| peaking_ns | schematic | ff_cold | 66.388 | 66.559 | -0.26 % | 5 % | agrees |
| power_uw | schematic | tt | 17.59 | 17.59 | -0.00 % | 3 % | agrees |
| power_uw | schematic | ss_hot | 16.73 | 16.732 | -0.01 % | 3 % | agrees |
| power_uw | schematic | ff_cold | 18.389 | 18.391 | -0.01 % | 3 % | agrees |
| enc_e | schematic | tt | 51.505 | 51.903 | -0.77 % | 10 % | agrees |
| enc_e | schematic | ss_hot | 56.941 | 57.216 | -0.48 % | 10 % | agrees |
| enc_e | schematic | ff_cold | 45.055 | 45.52 | -1.02 % | 10 % | agrees |
| excursion_e | schematic | tt | 103.14 | 101.35 | +1.77 % | 10 % | agrees |
| excursion_e | schematic | ss_hot | 99.543 | 97.788 | +1.79 % | 10 % | agrees |
| excursion_e | schematic | ff_cold | 108.22 | 106.35 | +1.76 % | 10 % | agrees |
| input_dc_mv | schematic | tt | 508.84 | 508.83 | +0.01 mV | 10 mV | agrees |
| input_dc_mv | schematic | ss_hot | 499.37 | 499.37 | -0.00 mV | 10 mV | agrees |
| input_dc_mv | schematic | ff_cold | 527.6 | 527.58 | +0.02 mV | 10 mV | agrees |
| kv | schematic | tt | 1366.1 | 1375.5 | -0.69 % | 10 % | agrees |
| kv | schematic | ss_hot | 1008 | 1027.5 | -1.90 % | 10 % | agrees |
| kv | schematic | ff_cold | 1599.5 | 1614.7 | -0.94 % | 10 % | agrees |
| gbw_mhz | schematic | tt | 75.068 | 75.051 | +0.02 % | 10 % | agrees |
| gbw_mhz | schematic | ss_hot | 54.337 | 54.365 | -0.05 % | 10 % | agrees |
| gbw_mhz | schematic | ff_cold | 105.71 | 105.71 | -0.00 % | 10 % | agrees |
| unity_mhz | schematic | tt | 2713.7 | 2709.8 | +0.14 % | 10 % | agrees |
| unity_mhz | schematic | ss_hot | 2098.7 | 2098.5 | +0.01 % | 10 % | agrees |
| unity_mhz | schematic | ff_cold | 3572.4 | 3564 | +0.24 % | 10 % | agrees |
| peak_mv | extracted | tt | 94.856 | 94.876 | -0.02 % | 5 % | agrees |
| peak_mv | extracted | ss_hot | 81.845 | 81.818 | +0.03 % | 5 % | agrees |
| peak_mv | extracted | ff_cold | 109.6 | 109.63 | -0.03 % | 5 % | agrees |
| peaking_ns | extracted | tt | 112.63 | 113.27 | -0.56 % | 5 % | agrees |
| peaking_ns | extracted | ss_hot | 143.54 | 144.39 | -0.59 % | 5 % | agrees |
| peaking_ns | extracted | ff_cold | 87.041 | 87.577 | -0.61 % | 5 % | agrees |
| power_uw | extracted | tt | 17.59 | 17.59 | -0.00 % | 3 % | agrees |
| power_uw | extracted | ss_hot | 16.73 | 16.732 | -0.01 % | 3 % | agrees |
| power_uw | extracted | ff_cold | 18.389 | 18.391 | -0.01 % | 3 % | agrees |
| enc_e | extracted | tt | 48.743 | 48.945 | -0.41 % | 10 % | agrees |
| enc_e | extracted | ss_hot | 54.2 | 54.291 | -0.17 % | 10 % | agrees |
| enc_e | extracted | ff_cold | 42.27 | 42.489 | -0.52 % | 10 % | agrees |
| excursion_e | extracted | tt | 197.21 | 197.24 | -0.02 % | 10 % | agrees |
| excursion_e | extracted | ss_hot | 199.48 | 199.62 | -0.07 % | 10 % | agrees |
| excursion_e | extracted | ff_cold | 198.92 | 198.72 | +0.10 % | 10 % | agrees |
| input_dc_mv | extracted | tt | 508.84 | 508.83 | +0.01 mV | 10 mV | agrees |
| input_dc_mv | extracted | ss_hot | 499.37 | 499.37 | -0.00 mV | 10 mV | agrees |
| input_dc_mv | extracted | ff_cold | 527.6 | 527.58 | +0.02 mV | 10 mV | agrees |
| kv | extracted | tt | 1366.1 | 1375.4 | -0.68 % | 10 % | agrees |
| kv | extracted | ss_hot | 1008 | 1027.9 | -1.94 % | 10 % | agrees |
| kv | extracted | ff_cold | 1599.5 | 1614.7 | -0.94 % | 10 % | agrees |
| gbw_mhz | extracted | tt | 34.796 | 34.731 | +0.19 % | 10 % | agrees |
| gbw_mhz | extracted | ss_hot | 25.726 | 25.743 | -0.06 % | 10 % | agrees |
| gbw_mhz | extracted | ff_cold | 46.391 | 46.306 | +0.18 % | 10 % | agrees |
| unity_mhz | extracted | tt | 600.58 | 600.25 | +0.05 % | 10 % | agrees |
| unity_mhz | extracted | ss_hot | 493.5 | 493.61 | -0.02 % | 10 % | agrees |
| unity_mhz | extracted | ff_cold | 748.4 | 747.84 | +0.08 % | 10 % | agrees |
| peak_mv_mean | samples | tt | 94.856 | 94.867 | -0.01 % | 5 % | agrees |
| peak_mv_sigma | samples | tt | 0.50301 | 0.47247 | +6.46 % | the 99% band of 30 samples | agrees |
| peaking_ns_mean | samples | tt | 112.63 | 113.24 | -0.54 % | 5 % | agrees |
| peaking_ns_sigma | samples | tt | 1.0154 | 0.92864 | +9.34 % | the 99% band of 30 samples | agrees |
| power_uw_mean | samples | tt | 17.59 | 17.651 | -0.35 % | 3 % | agrees |
| power_uw_sigma | samples | tt | 0.31763 | 0.22346 | +42.14 % | the 99% band of 30 samples | agrees |
| enc_e_mean | samples | tt | 48.743 | 48.926 | -0.37 % | 10 % | agrees |
| enc_e_sigma | samples | tt | 0.46478 | 0.41797 | +11.20 % | the 99% band of 30 samples | agrees |
| excursion_e_mean | samples | tt | 197.21 | 197.1 | +0.06 % | 10 % | agrees |
| excursion_e_sigma | samples | tt | 2.3132 | 1.7878 | +29.38 % | the 99% band of 30 samples | agrees |
| gain_sigma | samples | tt | 0.0053029 | 0.0049804 | +6.48 % | the 99% band of 30 samples | agrees |
| area | layout | drawn | 2169.9 | 2369.1 | -8.41 % | 20 % | agrees, listed |

Tolerances of empix: peak_mv 5 %, peaking_ns 5 %, power_uw 3 %, enc_e 10 %, excursion_e 10 %, input_dc_mv 10 mV, kv 10 %, gbw_mhz 10 %, unity_mhz 10 %; each sampled sigma the 99% band of 30 samples (a true sigma lies within 0.744 to 1.487 of the samples' sigma), each sampled mean as its figure; area 20 %

Not compared: ota_gain (the reference buffer OTA is not designed, so empix agree has no predicted and no simulated figure of its loop gain)  
Not compared: ota_psrr (the reference buffer OTA is not designed, so empix agree has no predicted and no simulated figure of its PSRR)  
AGREE PASS
