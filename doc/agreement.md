# Prediction and agreement

`empix predict KIT` predicts every row of the channel's specification from the gm/ID tables, without simulating the channel. `empix agree KIT` then simulates the channel's schematic with `signoff sim` and judges each predicted figure against the simulated one. You run them as

    empix predict sky130
    empix agree sky130

once the tables are built (`make tables`). The prediction is written to `build/KIT/predicted.json` and the agreement table to `build/KIT/agreement.md`.

## The chain

The prediction reads every instance of `cells/KIT/channel.spice`, groups the equal units by their role in the channel and refuses an instance that has no role or a group whose units differ. Each transistor group is read from the table of its own unit width, because SKY130's models are binned in W (`doc/tables.md`). The passives are measured once per corner by a short ngspice run of one unit each: the MIM unit's capacitance and the poly strip's resistance, its capacitance to substrate and its noise.

The operating point is solved in the order the bias flows:

1. The header gates from their diodes at IREF_CSA and IREF_SH.
2. VBP from the header copy, the NMOS mirror and the long PMOS diode.
3. The replica core with its input tied to its output, and the R_FED replica's gate on top of it at IREF_FB.
4. The CSA core through its header and the node VX, with the leakage's drop across the R_FED string.
5. The shaper core, with its input and output at one level through R_SH.

Each core current is found where the header's current equals what the NMOS stack and the biased input PMOS pass. R_FED is the string's small-signal resistance at V_DS = 0, taken from the tables at the replica's gate voltage and the input's level.

Every transistor group then enters a nodal network with its g_m, g_ds, g_mb, its capacitance matrix and its white and flicker noise. The network also holds C_DET, the 50 fF load, C_F, R_FED, C_DIFF, C_SH, C_I, each poly strip of R_SH and of the header filters with half its substrate capacitance at either end, and the filter capacitors to VDDA. The figures come from that one network:

| Figure | How it is found |
| --- | --- |
| Peak and peaking time | Response to 1/3 fC landing on IN, stepped by the matrix exponential |
| ENC | Output noise over 100 Hz to 1 GHz (the noise bench's band) by the adjoint method, over the output per electron, in three terms: parallel (leakage shot noise, R_FED and R_SH), series white and 1/f |
| Power | VDDA times the sum of the branch currents of the solved bias |
| Supply step | Response at OUT to a 10 mV step on VDDA, with 1 pF on each reference line and VCN fed through 20 kOhm, over the output per electron |
| Input DC level | The solved voltage of IN at 100 pA |
| K_v | \|v(csa_out)/v(IN)\| at 10 Hz for a current into IN, with the feedback in place |
| GBW | K_v times the -3 dB frequency of that gain |
| Unity-gain frequency | Where that gain falls through 1 |
| C_IN and charge collection | K_v C_F, and C_IN / (C_IN + C_DET) |
| Area | Footprints of the transistors, strips and MIM units, the larger of the device floor and the MIM floor, times a routing factor |

The capacitance matrix is stamped whole, as the charge of gate, drain and source against the voltage of each over the body (`doc/tables.md`). It is not symmetric, and plain capacitors between terminals would lose its charge split. With plain capacitors the node between the CSA's input device and its cascode (n1c) fell to 0.40 of v(IN) at 10 GHz, where ngspice holds it near 1.14, and the unity-gain frequency came out 19 % to 25 % low. With the whole matrix n1c follows ngspice within 0.5 % from 10 MHz to 10 GHz at tt.

The core's gain still reads about 7 % low above 300 MHz (0.657 against 0.709 at 1 GHz at tt), so the unity-gain frequency is 9 % to 12 % low. The chain places R_FED's gate capacitance (10 fF at tt) half on IN and half on csa_out. In the string, only the end units' share reaches those nodes at these frequencies, because the inner units sit behind about 170 MOhm each.

Beside the parallel term, `empix predict` prints the formula 0.92 t_p (2 q I_det + 4kT/R_FED) and the weight of the real shape that takes the place of 0.92. That weight is 0.924 for two equal poles and 0.96 for the built shaper at tt, whose poles are unequal.

The area's routing factor, 1.18, comes from the SKY130 layout (2030 um2 against 1721 um2 of device and strip footprints), so the SKY130 estimate agrees by construction. The estimate's stated tolerance is 25 %, and the SG13G2 layout will be its first independent test.

The pulse uses R_FED as a linear resistor. A 22 mV CSA step is not small against U_T, so the string's large-signal discharge of C_F is faster than the linear one. The discharge takes microseconds (tau_F is 15 us to 27 us) while the peak comes after about 100 ns, and the predicted peak agrees with ngspice's large-signal pulse within 0.5 % at every corner (table below). The tail and the undershoot are not predicted.

## Hand figures

`tests/test_chain.py` compares each kind of figure with a hand calculation:

| Case | Chain | By hand |
| --- | --- | --- |
| Ideal CR-RC, two equal poles of 100 ns | peak 1/e of the ideal step at 100 ns | 1/e at tau |
| Ideal CR-RC, 100 ns and 25 ns, in both orders | peak at 46.21 ns | ln(4) tau_1 tau_2 / (tau_1 - tau_2) |
| Shot noise of 100 pA on the ideal CR-RC | 10.738 e- | sqrt(e^2/8 t_p 2qI) = 10.738 e- |
| CSA output for 1/3 fC at tt | -21.47 mV | -Q/C_F = -22.04 mV with the 15.12 fF unit |
| Power at tt | 17.09 uW | 17.40 uW from the mirror ratios |

The CSA output falls 2.6 % short of Q/C_F, because it settles over about 200 ns while R_FED discharges C_F with tau_F near 21 us, and C_IN collects 99.4 % of the charge. The branch currents differ from their mirror ratios because each mirror's output sits at another V_DS than its diode.

## Tolerances

The tolerances are the tool's own and `empix agree` prints them with every table. A relative tolerance is taken on the simulated figure.

| Figure | Tolerance |
| --- | --- |
| Peak, peaking time | 5 % |
| Power | 3 % |
| ENC | 10 % |
| Supply step | 20 % |
| Input DC level | 10 mV |
| K_v, GBW | 10 % |
| Unity-gain frequency | 20 % |

The unity-gain frequency keeps 20 % because the gain has flattened where it crosses 1. Above about 10 MHz the shaper's input stops being a virtual ground, so the CSA's load falls from C_DIFF to C_DIFF in series with the shaper's input, and the gain crosses 1 near 566 MHz at tt rather than near the 78 MHz of K_v f_-3dB. On that flat slope a gain error of 10 % moves the crossing by 20 % or more.

A figure that misses its tolerance fails `empix agree`, unless it is listed on `signoff/pending` as `empix:agree:FIGURE` with both figures. A listed row whose figure agrees at every corner fails it as well, so the list cannot go stale.

## Planted fault

`tests/faults/tables_swap.patch` swaps the nmos and pmos tables inside the table lookup. `signoff run` plants it in a copy and runs `python3 -m empix agree sky130 --jobs 1` there, which must print `AGREE FAIL: the prediction failed`. With the swapped tables the channel's operating point leaves the tables' grid, so the prediction is refused before any bench runs, and the tolerances are never reached.

## Agreement on SKY130
