Design review
=============

The channel plan was reviewed before any of it was built, a second review of the plan added cases, and the built SKY130 channel was reviewed again after its first sign-off. This table holds every finding, how the SKY130 channel answers it, and the test or run that covers it. A finding whose cover belongs to a part not built yet is marked open, and the part is on ``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding
     - Severity
     - Fix in the SKY130 channel
     - Test or run
   * - 1
     - The chain was CR-CR: C_DIFF into C_SH with R_SH is a high-pass stage and nothing integrated, so the pulse peaked under 50 ns with an undershoot.
     - Serious
     - tau_F is several microseconds, R_SH with C_SH is the differentiator, and C_I on OUT sets the shaper core's closed-loop bandwidth as the integrating pole.
     - The peaking row at the five sign-off corners in ``signoff run``. The chain's pulse against the schematic in ``empix agree sky130`` at tt, ss_hot and ff_cold (``doc/agreement.md``), and ``tests/test_chain.py`` for the CR-RC peak of equal and unequal poles by hand.
   * - 2
     - The MIM corners move C_F by about +20 % and -20 %, so the peak moves by 0.80 to 1.27.
     - Serious
     - C_F, C_SH, C_DIFF and C_I are equal 2.6 um MIM units, and the typical peak is centred for the corners.
     - The peak row at ss_hot, ff_cold and the two crossed passive corners after extraction in ``signoff run``, and ``tests/test_poly.py`` with the poly's temperature coefficient at the same five corners. Open: the tool test of the kit's passive corners waits for the tool.
   * - 3
     - The input is referred to VSS, so 10 mV on VSS injects about 6200 e- through C_DET.
     - Serious
     - VSS is the quiet reference and VDDA the rail that the counters switch. The datasheet states the VSS step figure.
     - ``tests/test_vss_step.py``, a listed miss above 600 e- (``empix:study:vss_step``).
   * - 4
     - Planted faults could not reach their checks.
     - Serious
     - Every fault names its rebuild (``make layout``), and the C_F fault patches the netlist that the layout is drawn from.
     - The faults check of ``signoff run`` (cf_doubled, header_short_lvs, header_short_supply, filter_short, spacing_cut, tables_swap). The tables swap is caught because ``empix agree sky130`` refuses the prediction, whose operating point leaves the swapped tables' grid, not by a tolerance.
   * - 5
     - Weak-inversion feedback saturates with leakage.
     - Serious
     - R_FED is oriented so that leakage raises its V_GS, tau_F is far above t_p, and the leakage range is 0 to 100 pA.
     - The charge bench at 100 pA in ``signoff run``, ``tests/test_leakage.py`` at 0 pA at the five sign-off corners, ``tests/test_overload.py``, and ``tests/test_reverse_leakage.py`` for current drawn out of IN.
   * - 6
     - A current-source header removes the PMOS g_m in band.
     - Serious
     - The SKY130 core is the biased form, so the input PMOS is a common-gate device over the header, and every figure is simulated with the header in place.
     - The noise and supply rows in ``signoff run``. The chain's K_v and GBW against the core bench's ``.ac`` in ``empix agree sky130``, and each unit's g_m from the width tables against a direct ``.op`` at the channel's bias in ``tests/test_tables_channel.py``.
   * - 7
     - The R_FED noise budget assumed tau_F equal to t_p.
     - Moderate
     - R_FED is several hundred MOhm, so its term is small.
     - The enc row in ``signoff run``, and ``tests/test_noise.py`` for the leakage's 2qI term against 0.92 t_p 2 q I. ``empix predict`` prints the three ENC terms, with R_FED's share in the parallel term, and ``empix agree`` judges their sum against the noise bench.
   * - 8
     - R_SH is nonlinear over the shaper swing, and the polarity was not stated.
     - Serious
     - Positive charge is stated and used in every bench. R_SH is a res_xhigh_po string (see case 1 below).
     - ``tests/test_linearity.py``: 1/3 fC against 1/30 fC scaled by ten.
   * - 9
     - The agreement check read files that no earlier step wrote.
     - Serious
     - ``empix agree`` runs the benches itself with ``signoff sim`` on the schematic and takes the prediction in the same run, so it reads no file that an earlier step left.
     - ``tests/test_agree.py``, and ``empix agree sky130`` in ``.ci/run`` after the sign-off (``doc/agreement.md``).
   * - 10
     - Power counted the mirror references twice.
     - Moderate
     - Every reference is drawn from VDDA in the benches, and power is VDDA times I(VDDA).
     - ``tests/test_power.py``: doubling IREF_CSA adds 1.2 V times 2 uA times 6 units, within 10 %, and the power rows in ``signoff run``.
   * - 11
     - One floor plan with SKY130 densities served both kits.
     - Moderate
     - The SKY130 floor plan is computed from the netlist with SKY130's own devices. SG13G2 gets its own.
     - The area row in ``signoff run``. Open: the tool's area estimate and the SG13G2 floor plan.
   * - 12
     - The ENC and power budgets were optimistic.
     - Moderate
     - Mirrors are 1:4 from each reference, and the replica core runs at 1/8 of the CSA core.
     - The enc and power rows at ss_hot and ff_cold in ``signoff run``.
   * - 13
     - The CI budget of 30 minutes did not hold.
     - Minor
     - CI builds no tables yet.
     - The time printed at the end of ``.ci/run``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Case
     - Severity
     - Fix in the SKY130 channel
     - Test or run
   * - 1
     - Five MOS devices in series with one gate behave as one long device, so the R_SH string does not divide the swing and saturates at a few U_T.
     - Serious
     - R_SH is sixteen res_xhigh_po strips in series, which is linear, and IREF_FB now biases R_FED only.
     - ``tests/test_linearity.py``: gain and peaking time at 0.1 fC against 1/3 fC.
   * - 2
     - R_SH around a core of finite bandwidth gives complex poles, so the pulse rings while every row passes.
     - Serious
     - C_DIFF/C_SH is 20/3 units, and C_I (2 units) with the 50 fF load sets the integrating pole. An .ac of the shaper at tt on the schematic fits real poles of 152.5 ns and 32.5 ns, a ratio of 4.7.
     - ``tests/test_undershoot.py``: undershoot at 0 pA under 3 % of the peak at the five sign-off corners. ``tests/test_shaper_poles.py``: the two poles against hand figures.
   * - 3
     - The supply bench used ideal reference currents, so it passed even with a header filter that did nothing.
     - Serious
     - The supply bench loads each IREF port with 1 pF and feeds VCN and VCP through 20 kOhm, and the header filters (1.55 MOhm, 206 fF) are sized against it.
     - The supply_step row in ``signoff run``, and the filter_short fault, which ties the header gates to IREF_CSA and must fail that row.

Findings of the review of the first sizing
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding
     - Severity
     - Fix in the SKY130 channel
     - Test or run
   * - 1
     - Three PMOS above the CSA output left the header and the cascode out of saturation at ff, 85 C and fs at 1.14 V, because VBP followed the threshold and VCP was fixed.
     - Serious
     - The VCP cascode is left out, and one long diode sets VBP so that the header drain sits an overdrive below VDDA.
     - ``tests/test_headroom.py`` at fourteen corners, and the crossings run with ``signoff sim`` outside CI (see the datasheet).
   * - 2
     - The VBP sink and the replica core held each other off at power-up.
     - Moderate
     - The VBP sink mirrors a header unit, so IREF_CSA alone starts the bias.
     - ``tests/test_power_up.py``: settled within 5 ms at three corners.
   * - 3
     - Without pole-zero cancellation the shaper differentiates the CSA's decay, which leaves an undershoot of several percent, largest with leakage.
     - Moderate
     - IREF_FB lowered to 1.5 nA for a longer tau_F. The cancellation network is not built.
     - ``tests/test_undershoot.py`` (gated at 0 pA, reported at 100 pA). Open: ``empix:channel:pole_zero``.
   * - 4
     - ngspice gives the PDK's res_xhigh_po neither thermal noise nor its temperature coefficient.
     - Moderate
     - C_DIFF grew to 19 units to keep margin at ss_hot with the coefficient counted, and later to 20 (finding 14).
     - ``tests/test_poly.py`` with a plain-resistor substitute, against 4kTR and the PDK's tc1 and tc2 by hand.
   * - 5
     - A narrow mirror diode's threshold differed from the header's, so the shaper ran at 1.68 uA.
     - Minor
     - Every mirror and core is built from equal unit devices.
     - The power rows in ``signoff run`` and ``tests/test_power.py``.
   * - 6
     - IREF_FB sits about 0.1 V below VDDA, so a strip's current source has little compliance.
     - Minor
     - Stated in the datasheet.
     - Open: ``empix:channel:iref_fb``.
   * - 7
     - Current drawn out of IN saturates R_FED.
     - Minor
     - The datasheet states the gated limit, 10 pA out of IN.
     - ``tests/test_reverse_leakage.py``.
   * - 8
     - The header-short fault fails the supply row only because the channel stops working, so it said nothing about the filter.
     - Minor
     - The filter_short fault plants exactly that case.
     - The faults check of ``signoff run``.

Findings of the review of the built SKY130 channel
--------------------------------------------------

The review ran the signed-off channel's benches at more corners and with the poly substitute, and read every test. Findings 14 to 17 keep the numbers that the review gave them. The others came from the same review, and finding 26 was found while mending finding 17.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding
     - Severity
     - Fix in the SKY130 channel
     - Test or run
   * - 14
     - Crossed passives missed the peak row: at ss, 85 C, 1.14 V with resistance low and capacitance high the extracted channel gave 71.5 mV with the kit's poly model and 68.7 mV with the poly substitute (limit 70 mV).
     - Serious
     - C_DIFF is 20 units, about 5 % more gain, and both crossed corners (ss_hot_rlow_chigh and ff_cold_rhigh_clow) are corners of ``signoff/frontend_sky130.toml``. Extracted, the peak now spans 74.5 to 116.9 mV with the kit's model and 71.4 to 121.7 mV with the substitute.
     - Every row at five corners in ``signoff run``, ``tests/test_poly.py`` with the peak, peaking time, ENC and supply step rows at the same five corners, and the crossings run with ``signoff sim`` outside CI.
   * - 15
     - The test charge was 1 % high, because a 1 ns flat top with 10 ps edges carries I times 1.01 ns.
     - Moderate
     - Every bench and study deck uses a 990 ps flat top, and peaking times count from the pulse's middle at 20.505 ns.
     - ``tests/test_charge.py`` integrates every current pulse of every deck against its charge parameter, within 0.1 %.
   * - 16
     - The ideal 100 pA leakage source is noiseless, so the ENC left out the 2qI term.
     - Moderate
     - The noise bench draws its leakage from a reverse-biased junction whose saturation current is the leakage, held at every temperature. ngspice's gmin adds under 1 pA.
     - ``tests/test_noise.py``: the junction's share, 10.75 e- of 49.0 e- at tt on the schematic, against 10.26 e- from 0.92 t_p 2 q I.
   * - 17
     - Studies claimed more than they gated, or judged the specification's rows themselves. The overload ratio was printed but not gated, the crossings and the 100 pA leakage study repeated the sign-off benches, and the runner returned unchecked output for a study with no expected figures or a measure window past the end of its run.
     - Moderate
     - The second peak after 100 fC is gated within 2 % of the isolated pulse. The crossings run once with ``signoff sim`` outside CI, and the leakage study keeps 0 pA. The runner refuses a study with no expected figures and every ``meas tran`` window that reaches past its run.
     - ``tests/test_overload.py`` with cases just inside and past 2 %, and the window and figure cases of ``tests/test_study_units.py``.
   * - 18
     - Undershoot at 100 pA was quoted at one corner (6.9 %), while ff_cold gave 8.7 % on the schematic.
     - Minor
     - The undershoot is taken at every sign-off corner and the worst is quoted.
     - ``tests/test_undershoot.py``: worst 9.5 % at ff_cold_rhigh_clow extracted, 10.8 % on the schematic. Open: ``empix:channel:pole_zero``.
   * - 19
     - The datasheet stated a reverse-leakage limit (15 and 17.5 pA) that no test gated, and called the headroom study's transistors every transistor while it leaves out the R_FED string.
     - Minor
     - The datasheet states the gated 10 pA and reports the sweep apart, and names the eight R_FED devices that the headroom study leaves out because they work in their linear region.
     - ``tests/test_reverse_leakage.py`` and ``tests/test_headroom.py``.
   * - 20
     - The review table gave C_DIFF/C_SH as 18/3 and tau_I near tau_SH/5, and no test measured tau_I.
     - Minor
     - The table gives 20/3 and the measured poles.
     - ``tests/test_shaper_poles.py``: the coupled hand figure agrees within 10.3 %. The single-pole hand figure of tau_I is 44 % off and listed as ``empix:study:shaper_tau_I``.
   * - 21
     - Edge cases were missing at the power-up limits, where the linearity study takes its largest error, and at a saturation margin of exactly zero.
     - Minor
     - One function judges each, and a margin of exactly zero fails.
     - Cases just past 5 ms and 1 % in ``tests/test_power_up.py``, both orders in ``tests/test_linearity.py``, and zero in ``tests/test_headroom.py``.
   * - 22
     - Wall-clock time-outs could fail a healthy run on a loaded machine.
     - Minor
     - ngspice 45 has no count limit on transient time points, and fixed gmin or source ladders left some decks without an operating point, so every study run writes out ngspice's own iteration limits and keeps its adaptive stepping. The remaining time-outs are hang guards (3600 s for ngspice, 600 s for Magic, 900 s for ``signoff sim``) far beyond the longest healthy runs measured (115 s, 2.7 s, and 7 s for five corners), and their messages say so. A table or passives run has a guard of 1800 s, against healthy runs of under a minute. Each guard kills the run together with every process that it started, and the run fails with its folder, command and the guard's seconds.
     - ``tests/test_hang_guards.py`` and the hang case of ``tests/test_signoff_compare.py``, which fire each guard on a run that sleeps, with a child of its own, and check that the run fails with its folder, command and guard seconds named and that the child was killed too.
   * - 23
     - The Magic runner and ``.ci/run`` fell back to a fixed PDK path when PDK_ROOT was unset.
     - Minor
     - Both refuse an unset or empty PDK_ROOT with one line, and the kit loader now refuses an empty one too.
     - ``tests/test_layout_magic.py`` and ``tests/test_kit.py``.
   * - 24
     - Files said that the channel was sized and written by hand, the open items cited a table without its title, and the datasheet named a description key that does not exist.
     - Minor
     - The wording says what the files are, the table is cited by title and section, and the core form is named in words.
     - None, a wording fix.
   * - 25
     - The channel was extracted with coupling capacitance only.
     - Minor
     - An extraction with ``parasitics = "rc"`` moved no figure by 1 % or more (ENC rose by 0.5 to 0.7 %), but its specification group took 853 s against 155 s with capacitance only, beyond the sign-off run's 10 minute budget, so the channel keeps capacitance-only extraction.
     - ``signoff run`` of the working tree at commit 1345da0 with ``parasitics = "rc"``, compared with ``signoff sim`` of the same commit and the specification group of the sign-off run of commit 772a946.
   * - 26
     - A study whose operating point came from ngspice's transient fallback returned figures, a 2.5 mV peak in a deck whose gmin ladder was made to fail.
     - Moderate
     - The runner refuses such a run.
     - The operating point case of ``tests/test_study_units.py``.

Findings of the review of the prediction
----------------------------------------

The tables' width files, their capacitance matrix, the chain, ``empix predict`` and ``empix agree`` were reviewed before they landed, on the branch that brought them.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding
     - Severity
     - Fix
     - Test or run
   * - 27
     - The tables swap was caught by an accident of the noise grid: only ff_cold left the grid, by 2.4 mV, and the fault's words matched any failed prediction, a missing table too.
     - Serious
     - The prediction refuses a table whose polarity differs from its model's, the fault's words quote that refusal, and the fault names the tables that its copy needs.
     - The tables_swap fault in ``signoff run``, and ``tests/test_predict.py``, where the swapped tables under their models' polarity miss the input DC level, K_v and GBW far beyond their tolerances. The tables_swap_labels fault relabels the swapped tables, so that they pass the polarity guard, and only the comparison catches it, at K_v.
   * - 28
     - R_FED was one lumped conductance at V_DS = 0, 1363 MOhm at tt against 233 MOhm in ngspice at 100 pA, so tau_F was six times too long.
     - Serious
     - The string is solved and stamped unit by unit at the leakage, and the replica core and the R_FED replica are in the network.
     - ``tests/test_chain.py`` against one long device by hand, the string alone in ngspice and each unit's own .op, and every row of ``empix agree sky130``.
   * - 29
     - ``empix agree`` refused every bench that missed a row of the specification, so a design under work had no agreement table.
     - Moderate
     - A bench whose only fault is a missed row is read.
     - ``tests/test_agree.py``.
   * - 30
     - The prediction took the poly strips' noise from ngspice's behavioural model, about a thousandth of 4kT/R, so a search on ENC would leave out R_SH's noise.
     - Moderate
     - ``empix predict`` prints the ENC with the strips' 4kT/R beside the one that agrees with the benches, and the published chain's R_SH carries its 4kT/R.
     - ``empix predict sky130`` (51.1 e- against 48.5 e- at tt).
   * - 31
     - The bench values in the chain were copies of the decks' values and could drift apart.
     - Minor
     - None in the code.
     - ``tests/test_predict.py`` reads the decks and compares.
   * - 32
     - The chain took the last fall of the gain through a level and the core bench the first, a singular network gave a traceback, and a test left a one-corner prediction in the build folder.
     - Minor
     - Both take the first fall, a singular network fails with one line, and ``empix predict --out`` writes where the test asks.
     - ``tests/test_chain.py`` and ``tests/test_predict.py``. The CLI case of ``tests/test_agree.py`` still removes ``build/sky130/agreement.md`` of the working tree.
   * - 33
     - The area estimate agrees with the SKY130 layout by construction and is no row of ``empix agree``.
     - Minor
     - The routing factor and its 25 % tolerance are stated in ``doc/agreement.md``.
     - Open: the SG13G2 layout is the first independent test.

Findings of the review of the start-up, OTA, discriminator and CI plans
-----------------------------------------------------------------------

The plan's parts for start-up and references, the reference buffer OTA, the paper sweep, the hand-over views, the CI budget and the discriminator were reviewed before they were built. The shared review numbers these findings 18 to 29, given here in brackets. Findings 46 to 49 were found while answering them on the SKY130 channel.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding
     - Severity
     - Fix
     - Test or run
   * - 34 (18)
     - A start-up row on the core currents would fail a channel that starts normally, because IN starts at 0 V and only R_FED and the leakage lift it (4.99 uA of 7.8 uA 10 us after a 10 us ramp), and the core currents cannot be probed on the extracted netlist.
     - Serious
     - ``benches/startup.sp`` ramps VDDA, the references and the cascode voltages from zero at 100 ns, 10 us and 1 ms, and once with the references 10 us after VDDA. It judges each case 5 ms after its sources arrive, from the supply current (within 1 %) and the levels of IN, csa_out and OUT (within 5 mV) against the operating point, and prints each case's settling time. The sinks of the bench have a strip DAC's compliance.
     - The 16 startup rows of ``signoff/frontend_sky130.toml`` at every corner, each at -40 C and 85 C and at 1.14 V and 1.26 V.
   * - 35 (19)
     - The SKY130 OTA's NMOS pair cannot follow down to 0.55 V at ss and -40 C.
     - Serious
     - Baseline at 0.65 V, pair at least 20/1.
     - Open: ``empix:ota``.
   * - 36 (20)
     - The DC-state search and the start-up rows never visited slow and cold, where the second DC state was reported, and where IREF_CSA and IREF_SH sat 0.286 V above VSS and IREF_FB 0.12 V below VDDA, under the strip's 0.3 V compliance.
     - Serious
     - The strip now sinks IREF_FB, and a 1:1 PMOS mirror (pfet_01v8_lvt 0.8/4) turns it into the R_FED replica's current on the inner net fbg. The header mirrors are built from 1.5/3 units at 1.5 times the count, so each diode carries 0.33 uA (0.25 uA in the shaper's) and the ratios stay 1:4. At ss, -40 C and 1.14 V the pins now sit 0.354 V (IREF_CSA), 0.377 V (IREF_SH) and 0.604 V (IREF_FB) above VSS. The DC-state study holds each core output, the replica, fbg, VBP and each reference pin low and high, releases it, and finds one state at every corner, with ideal sinks and with sinks that have a strip DAC's compliance.
     - The three compliance rows at every corner, at -40 C and 85 C and at 1.14 V and 1.26 V, and ``tests/test_dc_states.py`` at the five sign-off corners and at ss with -40 C and ff with 85 C at 1.14 V. The study fails the two planted netlists ``tests/faults/vbp_latch.patch`` (two states) and ``tests/faults/vbp_held.patch`` (one state in which no core conducts).
   * - 37 (21)
     - A behavioural model fitted to the schematic would miss the extracted channel's peaking time and supply step.
     - Serious
     - Fit to the extracted netlist's benches.
     - Open: ``empix:handover:model``.
   * - 38 (22)
     - CI would miss its 60 minutes on a 2-core machine: the run of d8e1342 took 63 min 37 s under ``taskset -c 0,1`` for SKY130 alone, and that of 331448c 97 min 20 s and 186.7 core-minutes while the machine's other cores were busy.
     - Serious
     - A budget of 100 core-minutes. CI builds only the tables it reads (38 of 90 SKY130 and 10 of 18 SG13G2), the charge, noise and supply benches and the pulse studies step by error control below an explicit maximum step with the peak's time read between samples, a study runs all the values of a parameter at one corner in one run, the start-up row of the operating point runs without ramps, and every pool follows ``nproc`` (``doc/ci.md``).
     - ``.ci/run`` on a clean clone of b747158 under ``taskset -c 0,1``: 21 min 24 s and 37.5 core-minutes, SIGNOFF PASS and AGREE PASS, with the time of each part in the README. The tables took 9.7 core-minutes against their 8 and are open as ``empix:ci:tables``. The benches' figures against the old steps with ``signoff sim`` at the five corners and over 30 samples, no figure moved by more than 0.09 % (``doc/ci.md``).
   * - 39 (23)
     - The prediction matches the schematic, not the signed-off layout.
     - Serious
     - A parasitic model from the layout's own extraction, with the wiring on the chain's nodes and the drawn junctions per unit, scaled to a resized design by its units' footprints and its chains' lengths (``doc/parasitics.md``). ``empix predict`` prints the layout's figures beside the schematic's, and ``empix agree`` compares them with the extracted netlist and the mismatch spread with 30 samples on it.
     - ``empix agree sky130`` in ``.ci/run`` on a clean clone of f695ea2: on the extracted netlist at tt, ss_hot and ff_cold every line agrees, the peak within 0.03 %, the peaking time within 0.61 % (143.54 ns against 144.39 ns at ss_hot), the supply step within 0.10 % and K_v within 1.94 % (``doc/agreement.md``). ``tests/test_parasitics.py`` holds the model against the extraction's sum on IN by hand and against the extraction of a copy with twelve CSA input units.
   * - 40 (24)
     - The paper sweep had no tables at its widths.
     - Moderate
     - Tables at 2 um and 6 um at tt.
     - Open: ``empix:tool:paper``.
   * - 41 (25)
     - Every channel bench loaded OUT with 50 fF to ground, while OUT drives the discriminator's 50 fF coupling capacitor in series with its input node. A 5 fF node gave 96.67 mV and 97.5 ns at tt on the extracted channel against 93.65 mV and 111.1 ns, and 120.73 mV at ff_cold_rhigh_clow.
     - Serious
     - Every bench and study deck loads OUT with C_AC = 50 fF into a 10 fF node held at 0.65 V through 1 GOhm (60 us). The channel was re-centred for it (finding 46).
     - Every row in ``signoff run`` at the five corners, and ``tests/test_poly.py`` with the poly substitute on both netlists.
   * - 42 (26)
     - The discriminator's input node, trim range and trim step contradicted each other.
     - Serious
     - Pair of about 8/0.5 um, step from the tables' I_D/g_m.
     - Open: ``discriminator:*``.
   * - 43 (27)
     - A 10 mV supply step moves the discriminator's input by 8.66 mV at tt, which fires the comparator at low thresholds.
     - Serious
     - A replica coupling path on the threshold side.
     - Open: ``discriminator:*``.
   * - 44 (28)
     - The time-walk target was already spent by the shaper's rise.
     - Serious
     - Walk target of 40 ns at ss_hot with the shaper's share stated.
     - Open: ``discriminator:*``.
   * - 45 (29)
     - A weak-inversion MOS restorer rectifies, and SG13G2's gate current was left out.
     - Moderate
     - A symmetric transconductor as restorer.
     - Open: ``discriminator:*``.
   * - 46
     - With the discriminator's load, C_I on OUT (5 units) set the integrating pole, so tau_I followed the MIM corner and the shaper core's g_m, while tau_SH follows the poly and the MIM. The peak window then held the schematic with the poly substitute (129.7 mV at ff_cold_rhigh_clow) and the extracted netlist with it (70.0 mV at ss_hot_rlow_chigh) by a fraction of a percent, and no count of C_I units centred both.
     - Serious
     - A poly strip R_I (res_xhigh_po 0.35 x 6 um) lies in series with C_DIFF (21 units), and OUT carries no C_I. R_I C_DIFF (13.9 ns at tt) follows the passive corners as tau_SH does, and with the shaper core's own closed loop (about 10 ns) makes the integrating pole, fitted at 29.6 ns at tt on the schematic. Without C_I the extracted netlist also peaks nearer the schematic. The same two figures became 127.1 mV and 73.4 mV. This departs from the plan's integrator in the shaper core, and was reviewed before it landed.
     - The peak and peaking rows at five corners in ``signoff run``, and ``tests/test_poly.py`` on both netlists.
   * - 47
     - Trapezoidal and second-order Gear steps of 0.25 us to 5 us in the start-up bench jumped, at some corners, to a spurious solution of the kit's res_xhigh_po model, whose voltage coefficient turns the 6 um R_I strip negative above about 90 V. The run then held x and xd at thousands of volts with 1.7 mA into VDDA, and the start-up rows failed (the late case at ss, -40 C, 1.14 V).
     - Moderate
     - The start-up bench integrates by backward Euler with reltol 1e-4.
     - The startup rows at 20 combinations of corner, temperature and supply on both netlists with ``signoff sim`` (see the datasheet).
   * - 48
     - The second DC state reported at ss and -40 C (about 5 nA from the supply, from fixed source steps) was not reproduced. Holding and releasing every core output, replica and reference pin found one state on the channel before this change and after it. ngspice's fixed source-step ladders fail at that corner and fall back to its transient operating point, which is no DC solution (6.7 uA to 7.5 uA with IN still moving).
     - Moderate
     - No start-up path is drawn, because no second state is reachable. The study runner already refuses a run whose operating point came from the transient fallback (finding 26).
     - ``tests/test_dc_states.py`` at seven corners.
   * - 49
     - A hold that does not take (a misnamed node) would leave a start free, so the search would look wider than it is.
     - Minor
     - The study deck prints how far each held node sat from its level at 1 S, and the study refuses a hold more than 5 mV off.
     - The cases of ``tests/test_dc_states.py`` just inside and past 5 mV.

Findings of the review of the start-up and reference change
-----------------------------------------------------------

The change above (the sunk IREF_FB and its mirror, the 1.5/3 header units, R_I in series with C_DIFF, the discriminator's load in every bench, the start-up and compliance benches and the DC-state study) was read by one more reviewer before it landed. The reviewer ran the benches with loop-gain probes, mismatch samples, added corners and the two planted netlists, and found no fault in the CSA's or the shaper's stability (phase margin at least 107 degrees and 96 degrees at five corners on both netlists), in the overload recovery or in the header change's core-current mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding
     - Severity
     - Fix
     - Test or run
   * - 50
     - The DC-state search released its holds through a chain of operating points, which fell back on gmin stepping at most release steps and could lose the held state. Holding VBP high in the planted latch ended in the running state, and at ss and -40 C the latched state was found only by chance.
     - Serious
     - Each start takes its operating point with its holds at 1 S and then lets them go in a transient, a decade each 6 us, and runs on to 3 ms. A start whose levels still move by more than 1 mV, or whose supply current moves by more than 0.5 %, over the last 1 ms fails the study. IN is held too.
     - ``tests/test_dc_states.py`` at seven corners, with the planted latch at tt and at ss with -40 C and 1.14 V, and cases just past 1 mV and 0.5 %.
   * - 51
     - The start-up rows compare each case with the bench's own operating point, so a channel whose operating point is dead passed every one of them (3.95 uA with VBP held high).
     - Serious
     - The row startup_supply_op holds that operating point's supply current between 13.5 uA and 15.5 uA, since every branch mirrors the references (14.30 uA to 14.90 uA over fourteen corners) and a core that is off takes at least 2 uA out of it.
     - The faults vbp_held and vbp_latch of ``signoff run``, which must fail that row.
   * - 52
     - The DC-state study judged a state by its core outputs alone, 0.2 V from both rails, which a self-biased core meets at any current, also with starved references.
     - Moderate
     - A reachable state must also draw 13.5 uA to 15.5 uA.
     - Cases just past both ends in ``tests/test_dc_states.py``.
   * - 53
     - The 1:1 IREF_FB mirror of 0.8/4 units works in weak inversion, where its current spreads by 15 % (sigma) over mismatch, more than over corners (1.36 nA to 1.71 nA). Over 30 samples at tt, 2 fail the 10 pA drawn out of IN that the datasheet gates at the corners.
     - Moderate
     - Not fixed. Four units in series on each side halve the spread (6.3 % over 30 samples at tt), but the stacks widen the upper row to 2974 um2, past the 2500 um2 area row. The datasheet states the spread.
     - Open: the reverse-leakage study runs at the corners only, and no case over mismatch is built.
   * - 54
     - The peaking time follows the poly's temperature coefficient, which the PDK's model leaves out, so its worst case is ss at -40 C with both passives high, which no sign-off corner holds: 145.1 ns extracted with the substitute, and past 150 ns with R_I 10 % high (about 3 sigma of its mismatch) and a 30 fF discriminator node.
     - Moderate
     - The poly study runs at that corner too. The channel is not re-centred, because a faster shaper costs the peak's margin at the crossed passive corners (finding 46).
     - ``tests/test_poly.py`` at ss_cold_high_passives on both netlists.
   * - 55
     - With the poly strips' noise counted, the ENC sits nearer the 70 e- stretch row than sign-off shows: 65.6 e- extracted at ss_hot_rlow_chigh against 57.4 e- with the PDK's noiseless model.
     - Minor
     - None. The 120 e- row keeps its margin, and the stretch row is the locked specification's.
     - ``tests/test_poly.py``, whose ENC figures the datasheet gives.
   * - 56
     - The PDK's res_xhigh_po model has a negative-resistance branch above about 87 V on a 6 um strip, a solver hazard that backward Euler hides rather than removes.
     - Minor
     - None beyond finding 47. Across R_I no more than 0.35 V appears, even after 100 fC.
     - The startup rows on both netlists.
   * - 57
     - The strip sink model's 43 mV knee is optimistic near the rail for a microampere DAC output.
     - Minor
     - None. The pins sit at least 0.354 V above VSS, where every model gives the full current.
     - The compliance rows.
   * - 58
     - Both planted netlists act on VBP, a held node, so they show the search's mechanism rather than its reach.
     - Minor
     - IN is held as well. A fault on a node that is not held is not planted.
     - None.

Findings of the prediction of the signed-off channel
----------------------------------------------------

These were found while the parasitic model, the prediction of the mismatch rows and the second tables swap were built. Each failing case is the one that the finding names.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding
     - Severity
     - Fix in the SKY130 channel
     - Test or run
   * - 59
     - The extracted channel's supply step doubles because of the CSA header's gate, not because wiring couples VDDA into IN, csa_out or the shaper's input. C_FC holds hgc to VDDA, and 28.9 fF from hgc to VSS, VCN, OUT, IREF_CSA and xd divide a supply step against it. Failing case: 197.2 e- on the extracted netlist at tt against 101.3 e- on the schematic, and 104.8 e- with those 28.9 fF taken out.
     - Moderate
     - The model predicts it (197.21 e- against 197.24 e- at tt). The floor plan should run VDDA tracks on either side of hgc. The layout is unchanged, because the step stays under 200 e- against the 600 e- limit at the three corners.
     - ``empix parasitics sky130 --study`` on dd45aaf (``doc/parasitics.md``), and the supply step on the extracted netlist in ``empix agree sky130``.
   * - 60
     - The same wiring closes a loop from OUT into the CSA's bias. Failing case: the 2.8 fF from hgc to OUT give 6.0 mV of the 94.88 mV peak and 5.3 ns of the 113.3 ns peaking time at tt on the extracted netlist.
     - Moderate
     - The shield of finding 59 removes the loop. Until then the model holds the coupling, and the peak and peaking time on the extracted netlist agree within 0.03 % and 0.61 % at the three corners.
     - ``empix parasitics sky130 --study`` on dd45aaf, and the peak and peaking time on the extracted netlist in ``empix agree sky130``.
   * - 61
     - The schematic's transistors carry no diffusion, so wiring alone misses the extracted core. Failing case: the unity-gain frequency at tt predicted at 684 MHz with the wiring alone, against 600 MHz in ngspice on the extracted netlist (14 % off, tolerance 10 %).
     - Minor
     - The model holds each role's drawn drain and source diffusion per unit, and one ngspice run per corner reads the junction it adds at its own bias. The prediction gives 601 MHz.
     - The unity-gain frequency on the extracted netlist in ``empix agree sky130`` at tt, ss_hot and ff_cold.
   * - 62
     - The planted tables swap never reached a comparison, because the polarity guard refused it first. Failing case: a swap that only relabels the tables' polarity crashed the prediction (the CSA header diode found no solution), which is no catch by a comparison.
     - Moderate
     - A second planted patch swaps the tables, their polarity labels and the sign of their drain currents, so the guard passes and the prediction runs on the partner devices' data. Only the comparison catches it.
     - The tables_swap_labels fault in ``signoff run``, which runs ``empix agree sky130 --netlist schematic --bench core`` in the planted copy and names K_v (9.8 times its tolerance at ss_hot), and ``tests/test_tables_swap.py``.
   * - 63
     - A hang guard killed only the process it started, so a wrapper's children ran on, and a hung run came back as a value that its caller had to check. Failing case: a stand-in ngspice that sleeps in a child of its own.
     - Minor
     - One guard (``empix/guard.py``) runs every ngspice, Magic and ``signoff sim`` run in a session of its own, kills the session, and fails the run with its folder, command and the guard's seconds.
     - ``tests/test_hang_guards.py``, and the hang cases of ``tests/test_agree.py`` and ``tests/test_signoff_compare.py``.
   * - 64
     - The mismatch rows were not predicted, so a sizing could not hold their margin. Failing case: ``empix agree`` of 72089c4 compared no line of peak_mc, peaking_mc, power_mc, enc_mc, supply_step_mc or gain_sigma.
     - Moderate
     - ``empix.mismatch`` predicts each row's sigma from a Monte Carlo of every unit at its own bias and the kit's MIM and poly coefficients, propagated through the chain's first-order sensitivities (``doc/mismatch.md``).
     - The samples lines of ``empix agree sky130`` against 30 samples of ``signoff sim`` on the extracted netlist at tt, and ``tests/test_mismatch.py`` with the gain sigma of C_F's unit alone against the MIM coefficient by hand (1.4606e-3 against 1.4628e-3).
   * - 65
     - The kit's sigma of delvto overstates the strongly inverted PMOS units' offset, because the model's mobility degradation also sees the threshold. Failing case: the equivalent offsets of csa_diode, sh_diode and bias_p read 0.85, 0.77 and 0.78 of the kit's figure over 100 copies at tt.
     - Minor
     - The chain takes each unit's offset from its own Monte Carlo, not from the kit's figure.
     - The units table of ``python3 -m empix.mismatch sky130`` (``doc/mismatch.md``).
   * - 66
     - The first-order bias shift that the sensitivities use departs from a full solve where a group feeds a loop. Failing case: a 2 mV offset on the shaper header moves the supply step 7.2 % off the full solve's figure.
     - Minor
     - None. The part is a share of a sigma that stands within the samples' band.
     - ``tests/test_mismatch.py``, which holds the first-order shift against full solves of the CSA header diode, the IREF_FB mirror and the shaper header.
   * - 67
     - The parasitic model kept the reference layout's strip and string nodes, so a resized chain could not be estimated. Failing case: R_SH in 12 strips named R_SH.12 to R_SH.15, which the network lacks, and the prediction stopped on an unimported NetworkError; in 20 strips its inner wiring stayed at 24.19 fF; R_FED in 6 units stopped in the junction run.
     - Serious
     - The model stores each chain's unit count and drawn length, and spreads the wiring of each inner node over the design's own nodes of that chain by length. The R_FED string's junctions follow its count. ``NetworkError`` is imported where it is raised.
     - ``tests/test_parasitics_resized.py``: R_SH in 12 and 20 strips, the spread by length against a hand split (0.1, 0.8 and 0.1 of three nodes), and a prediction of R_SH in 12 strips with R_FED in 6 units.
   * - 68
     - The area's pending row silenced the area line whatever it gave. Failing case: an estimate 1.6 times the drawn area printed as a listed miss and AGREE PASS.
     - Moderate
     - A listed area passes only while it agrees, and a miss fails as any other.
     - ``tests/test_agree.py``, with estimates just inside and just past 20 % on both sides and the row listed.
   * - 69
     - The sampled sigma's band was widened by 20 % beyond the sampling error with no reason stated. Failing case: 0.596 to 1.784 times the samples' sigma passed.
     - Moderate
     - The band is the sampling error alone, 0.744 to 1.487 times the samples' sigma at 99 %.
     - ``tests/test_agree.py`` at both ends of the band against the chi-square table, and the samples lines of ``empix agree sky130``.
   * - 70
     - A transistor of the extraction without its diffusion figures was skipped, so its junction fell out of the model unseen. Failing case: the csa_p4 junction on csa_out fell from 0.58 to 0.5075 um2 per unit with one device's figures removed.
     - Minor
     - The model refuses a transistor of the channel that lacks a terminal or a diffusion figure.
     - ``tests/test_parasitics.py``.
   * - 71
     - A strip piece half way between two strip ends went to either by Python's rounding to even.
     - Minor
     - Such a piece goes to the end further along the chain, in either direction of the walk.
     - ``tests/test_parasitics.py``, with the chain walked both ways.

Findings in the SKY130 channel's documents
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - Finding
     - Severity
     - Fix in the SKY130 channel
     - Test or run
   * - 72
     - The datasheet gave R_FED and tau_F without their 100 pA of leakage, and the supply step without its 1 pF on each reference line.
     - Minor
     - The datasheet and the agreement guide name both conditions.
     - None: documents only.
