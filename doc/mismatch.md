# Mismatch spreads

The specification holds six rows over 30 mismatch samples at tt: peak_mc, peaking_mc, power_mc, enc_mc, supply_step_mc and gain_sigma. `empix.mismatch` predicts the sigma of each one from the kit's mismatch models and the chain's sensitivities, without simulating the channel. You run it as

    python3 -m empix.mismatch sky130

with `--corner` for another corner and `--copies` for the size of the Monte Carlo. For `empix agree` and other callers, `spreads(kit_name, corner="tt", netlist=None, copies=100, folder=None, **figure_options)` returns each figure's nominal value, its sigma and each group's part of it, and passes the figure options on to the chain's `build()`.

## The prediction

With `MC_MM_SWITCH` at 1, every instance of a kit subcircuit draws its own AGAUSS. A transistor's only term is a threshold shift (delvto), a MIM unit's is a share of its area, and a poly strip's is a share of its body resistance. The chain takes each one as follows:

| Unit | Sigma of one unit | Source |
| --- | --- | --- |
| Transistor | Equivalent gate offset, sigma of ln I_D over g_m/I_D | Monte Carlo of 100 copies at the unit's bias |
| MIM unit | sw_mm_cmim / sqrt(w l), with each side grown by sw_cap_mim_dw | Kit expression, evaluated by ngspice |
| Poly strip | sw_mm_sky130_fd_pr__res_xhigh_po / sqrt(w l) | Kit expression, evaluated by ngspice |

The Monte Carlo is one ngspice run with 100 copies of each role's unit and of each unit of R_FED, every copy at the terminal voltages of the chain's solved bias with a drain source of its own. It writes the drain currents to an ASCII raw file, and every expected current must be there once, finite and of one sign. The g_m/I_D that turns ln I_D into an offset is the chain's own, so the chain moves each unit's current as ngspice does. The expressions of the passives are listed in `empix/kits/sky130.toml`. A strip's heads draw their own terms, which are left out, because both heads together hold 0.1 % of a 35 um strip's resistance and 0.5 % of the 6 um strip of R_I.

A group of N equal units takes the unit's sigma over sqrt(N), because parallel units average their offsets and strips in series their deviations. Each group is then moved by its own sigma alone, and every figure is read again. The sigma of a figure is the root sum of squares of these parts, and the gain's sigma is the peak's over its nominal value. The groups are independent, because each instance draws its own term.

An offset moves the bias, whose full solve takes about 4 s. The chain moves it to first order instead, through the DC conductance matrix of the small-signal network, which holds every group and every unit of R_FED. Each group is then read from the tables again at the moved levels and its own offset. Over a 2 mV offset on the CSA header diode, the IREF_FB mirror and the shaper header, the figures move within 1.1 %, 0.9 % and 7.2 % of a full solve with the offset. The largest difference is the shaper header's supply step. Passives carry no DC current, so a passive's deviation leaves the bias where it is. Only the five figures are computed, and a prediction at tt took 20.7 s of CPU, ngspice included, in the run of 7a2fd79.

## Results at tt

The table compares the prediction of 7a2fd79 with `signoff sim signoff/frontend_sky130.toml BENCH --corner tt --samples 30` of the benches charge, noise and supply, on the schematic (`--schematic`) and on the extracted netlist, in the same run. A sample sigma (n - 1) of 30 normal draws lies between 0.673 and 1.343 of the true sigma in 99 % of sets (chi-square with 29 degrees of freedom), and every ratio below lies inside that band.

| Row | Predicted sigma | Schematic, 30 samples | Ratio | Extracted, 30 samples | Ratio |
| --- | --- | --- | --- | --- | --- |
| peak_mc | 0.468 mV | 0.437 mV | 0.93 | 0.472 mV | 1.01 |
| peaking_mc | 0.791 ns | 0.807 ns | 1.02 | 0.929 ns | 1.17 |
| power_mc | 0.318 uW | 0.311 uW | 0.98 | 0.223 uW | 0.70 |
| enc_mc | 0.427 e- | 0.316 e- | 0.74 | 0.418 e- | 0.98 |
| supply_step_mc | 2.56 e- | 2.31 e- | 0.90 | 1.79 e- | 0.70 |
| gain_sigma | 0.00470 | 0.00441 | 0.94 | 0.00498 | 1.06 |

The prediction in this table has no parasitics, and both columns are compared with it. The two netlists draw their samples in a different order of instances, so their columns differ by sampling alone as well.

`empix predict` and `empix agree` predict the spread with the layout's parasitics (`doc/parasitics.md`), because sign-off takes its samples on the extracted netlist. In the run of `empix agree sky130` at 64960fd that prediction gave 0.503 mV, 1.02 ns, 0.318 uW, 0.465 e-, 2.31 e- and 0.00530 for the six rows, against 0.472 mV, 0.929 ns, 0.223 uW, 0.418 e-, 1.79 e- and 0.00498 over the 30 extracted samples. The power and the supply step stand 1.42 and 1.29 times the samples' sigma, inside the band that `empix agree` allows (`doc/agreement.md`), and the other four within 1.11 times. The power's sigma does not depend on the parasitics, and the schematic's 30 samples give 0.311 uW, so its ratio on the extracted netlist is a matter of sampling.

The largest parts are listed below, each as its share of the figure's sigma:

| Figure | Largest parts |
| --- | --- |
| Peak, gain | R_I 58 %, CSA header diode 44 %, shaper header diode 37 % |
| Peaking time | R_I 60 %, shaper header diode 50 %, CSA header diode 47 % |
| Power | CSA header diode 67 %, bias sink 44 %, bias diode 44 % |
| ENC | CSA header diode 50 %, replica input device 46 %, IREF_FB mirror 33 % |
| Supply step | IREF_FB mirror 47 %, CSA header diode 42 %, IREF_FB diode 39 % |

R_I is a single 6 um strip with a sigma of 3.2 %, and it moves the integrating pole. The header diodes set every core current of their mirror, and the IREF_FB mirror and the replica set the gates of R_FED.

## The units

The Monte Carlo's equivalent offsets of 7a2fd79 are given below beside the kit's sigma of delvto. For 100 copies the ratio has a standard error of 7 %.

| Role | g_m/I_D (1/V) | Offset (mV) | Kit (mV) | Ratio | Group (mV) |
| --- | --- | --- | --- | --- | --- |
| csa_n1 | 22.0 | 5.01 | 4.88 | 1.03 | 1.77 |
| csa_n2 | 16.2 | 11.51 | 10.91 | 1.05 | 4.07 |
| csa_p4 | 14.9 | 6.86 | 7.70 | 0.89 | 2.43 |
| csa_header | 9.7 | 4.71 | 5.13 | 0.92 | 0.96 |
| csa_diode | 9.7 | 4.38 | 5.13 | 0.85 | 1.79 |
| sh_n1 | 22.0 | 4.88 | 4.88 | 1.00 | 3.45 |
| sh_n2 | 16.3 | 10.64 | 10.91 | 0.98 | 7.53 |
| sh_p4 | 14.9 | 7.01 | 7.70 | 0.91 | 4.95 |
| sh_header | 10.7 | 4.24 | 5.13 | 0.83 | 1.50 |
| sh_diode | 10.7 | 3.96 | 5.13 | 0.77 | 2.80 |
| bias_p | 9.7 | 4.01 | 5.13 | 0.78 | 2.84 |
| bias_diode | 21.1 | 6.86 | 6.90 | 0.99 | 6.86 |
| bias_n | 21.2 | 6.76 | 6.90 | 0.98 | 6.76 |
| vbp_diode | 5.4 | 3.60 | 6.09 | 0.59 | 3.60 |
| rep_n1 | 22.0 | 5.05 | 4.88 | 1.03 | 5.05 |
| rep_n2 | 16.3 | 9.55 | 10.91 | 0.88 | 9.55 |
| rep_p4 | 14.9 | 6.60 | 7.70 | 0.86 | 6.60 |
| rep_header | 9.7 | 4.46 | 5.13 | 0.87 | 2.58 |
| fb_diode | 19.9 | 5.63 | 6.09 | 0.92 | 5.63 |
| fb_mirror | 19.8 | 5.93 | 6.09 | 0.97 | 5.93 |
| rfed_replica | 31.4 | 8.99 | 8.42 | 1.07 | 3.18 |
| R_FED, root mean square of its 8 units | 29.7 to 31.0 | 8.45 | 8.42 | 1.00 | 2.99 |

A threshold shift moves a strongly inverted unit less than a gate shift does, because the model's mobility degradation sees the threshold as well. The PMOS units of 1.5/3 um, at g_m/I_D near 10 /V, read 0.77 to 0.92 of the kit's figure, and a direct run that moved their threshold by a known amount gave 0.84. The VBP diode, at 5.4 /V, gave 0.73 over 1000 copies, and its 100 copies read 0.59. Its part is at most 4.3 % of a figure's sigma (the supply step's). The units in weak inversion read the kit's figure within their sampling error.

The passives' unit sigmas are 0.171 % for the 2.6 um MIM unit (0.046 % for the 10 um filter capacitors), 1.33 % for a 35 um strip and 3.20 % for the 6 um strip of R_I.

## Assumptions

The units of R_FED are taken to move together by the mean of their offsets, whose sigma is their root mean square over sqrt(8). This holds where every unit carries an equal share of a figure. Where the shares differ, R_FED's part reads low, by at most sqrt(8) when one unit carries all of it. R_FED's part at tt is 0.105 e- of the ENC's 0.427 e- and 0.31 e- of the supply step's 2.56 e-, and 0.022 mV of the peak's 0.468 mV. The largest correction would raise the ENC's sigma to 0.51 e- and the supply step's to 2.69 e-, and every other figure's by under 1 %.

Each part is a forward difference over the group's own sigma. The step spans the offset or deviation that a sample draws, where the figures are still close to linear in it, and it stays far above the resolution of the peak reading.

## Tests

`tests/test_mismatch.py` holds the prediction to the following checks:

| Case | Check |
| --- | --- |
| Gain sigma from C_F alone | Within 2 % of 4.7e-3 / 2.75 um times the chain's \|d ln(peak) / d ln(C_F)\| (0.856 at tt) |
| d ln(peak) / d ln(C_F) | Within 10 % of the hand figure, -0.866 at tt |
| First-order bias | Every figure's change within 10 % of a full solve, for the CSA header diode, the IREF_FB mirror and the shaper header |
| Lean rows | The five figures equal those of `figures()` to 1e-9 |
| Units against the kit | No unit above the 99 % band of 100 copies, none under half the kit's figure |
| peak_mc, peaking_mc, power_mc, gain_sigma | signoff sim over 30 samples on the schematic inside the 99 % band of the prediction |

The hand figure of the sensitivity starts from the charge collection, because the CSA output steps by Q C_IN / (C_IN + C_DET) / C_F. The step is 6.7 % short at the peaking time, because its last part settles with the CSA's closed loop over 45 ns, a time constant that goes as C_T / C_F. A larger C_F therefore settles more of it by the peak, which gives back the shortfall times t_p / tau times (1 - C_F / C_T) over the share that has settled. The MIM unit is 2.6 um on a side as drawn, and the kit grows each side by 0.15 um, so 2.6 um alone would give a sigma 5.8 % higher.

The raw file's reader must fail on a missing value line, a garbled value or variable line, a missing copy, a value that is not finite and a missing file. The copies' spread must fail when every copy carries the same current (the switch is off), when their signs differ, and for a single copy. A sampled sigma just past either end of the band must fail, in both directions.
