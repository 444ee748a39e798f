Design review
=============

The channel plan was reviewed before any of it was built, and a second set of cases was filed against it later. This table holds every finding, how the SKY130 channel answers it, and the test or run that covers it. A finding whose cover belongs to a part not built yet is marked open, and the part is on ``signoff/pending``.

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
     - The peaking row at tt, ss_hot and ff_cold in ``signoff run``. Open: the tool's chain response against a behavioural deck waits for the tool (``empix:tool:prediction``).
   * - 2
     - The MIM corners move C_F by about +20 % and -20 %, so the peak moves by 0.80 to 1.27.
     - Serious
     - C_F, C_SH, C_DIFF and C_I are equal 2.6 um MIM units, and the typical peak is centred for the corners.
     - The peak row at ss_hot and ff_cold after extraction in ``signoff run``, and ``tests/test_poly.py`` with the poly's temperature coefficient. Open: the tool test of the kit's passive corners waits for the tool.
   * - 3
     - The input is referred to VSS, so 10 mV on VSS injects about 6200 e- through C_DET.
     - Serious
     - VSS is the quiet reference and VDDA the rail that the counters switch. The datasheet states the VSS step figure.
     - ``tests/test_vss_step.py``, a listed miss above 600 e- (``empix:study:vss_step``).
   * - 4
     - Planted faults could not reach their checks.
     - Serious
     - Every fault names its rebuild (``make layout``), and the C_F fault patches the netlist that the layout is drawn from.
     - The faults check of ``signoff run`` (cf_doubled, header_short_lvs, header_short_supply, filter_short, spacing_cut). Open: the tables swap waits for the tables and ``empix agree`` (``empix:fault:tables_swap``).
   * - 5
     - Weak-inversion feedback saturates with leakage.
     - Serious
     - R_FED is oriented so that leakage raises its V_GS, tau_F is far above t_p, and the leakage range is 0 to 100 pA.
     - ``tests/test_leakage.py`` at 0 and 100 pA at three corners, ``tests/test_overload.py``, and ``tests/test_reverse_leakage.py`` for current drawn out of IN.
   * - 6
     - A current-source header removes the PMOS g_m in band.
     - Serious
     - The SKY130 core is the biased form, so the input PMOS is a common-gate device over the header, and every figure is simulated with the header in place.
     - The noise and supply rows in ``signoff run``. Open: the tool's core g_m against an ngspice .ac waits for the tool.
   * - 7
     - The R_FED noise budget assumed tau_F equal to t_p.
     - Moderate
     - R_FED is several hundred MOhm, so its term is small.
     - The enc row in ``signoff run``. Open: the tool's ENC term table waits for the tool.
   * - 8
     - R_SH is nonlinear over the shaper swing, and the polarity was not stated.
     - Serious
     - Positive charge is stated and used in every bench. R_SH is a res_xhigh_po string (see case 1 below).
     - ``tests/test_linearity.py``: 1/3 fC against 1/30 fC scaled by ten.
   * - 9
     - The agreement check read files that no earlier step wrote.
     - Serious
     - No agreement step exists yet.
     - Open: ``empix:tool:agreement``.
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
     - C_DIFF/C_SH is 18/3 units and C_I sets tau_I near tau_SH/5, so the poles are real and the peak is centred.
     - ``tests/test_undershoot.py``: undershoot at 0 pA under 3 % of the peak.
   * - 3
     - The supply bench used ideal reference currents, so it passed even with a header filter that did nothing.
     - Serious
     - The supply bench loads each IREF port with 1 pF and feeds VCN and VCP through 20 kOhm, and the header filters (1.55 MOhm, 206 fF) are sized against it.
     - The supply_step row in ``signoff run``, and the filter_short fault, which ties the header gates to IREF_CSA and must fail that row.

Findings of the review of the hand sizing
-----------------------------------------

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
     - ``tests/test_headroom.py`` at twelve corners, and ``tests/test_crossings.py``.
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
     - C_DIFF grew to 19 units to keep margin at ss_hot with the coefficient counted.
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
     - The limit (15 pA out of IN) is stated in the datasheet.
     - ``tests/test_reverse_leakage.py``.
   * - 8
     - The header-short fault fails the supply row only because the channel stops working, so it said nothing about the filter.
     - Minor
     - The filter_short fault plants exactly that case.
     - The faults check of ``signoff run``.
