# SKY130 channel

The channel is a charge-sensitive amplifier (CSA) followed by a CR-RC shaper, for positive input charge, on a 1.2 V supply (1.14 V to 1.26 V, -40 C to 85 C). Both stages are cascoded inverter cores fed from VDDA through a current-source header. The gate of each input PMOS is biased from a replica instead of being tied to the input, because the LVT inverter stack does not fit under 1.14 V with its gates tied. You find the netlist in `cells/sky130/channel.spice`, sized before the sizing tool existed, and `make layout` draws the layout from it.

## Ports

| Port | Kind | Bench value | Description |
| --- | --- | --- | --- |
| IN | analog input | | Detector electrode, DC coupled, takes 0 to 100 pA of leakage flowing in |
| OUT | analog output | 50 fF load | Shaper output, rises for positive charge |
| VDDA | supply | 1.2 V | Supply shared with the pixel counters |
| VSS | ground | 0 V | Quiet analog ground, substrate and input reference |
| IREF_CSA | bias, sunk by the strip | 2 uA | Drain of the CSA header's diode, mirrored 1:4 |
| IREF_SH | bias, sunk by the strip | 0.5 uA | Drain of the shaper header's diode, mirrored 1:4 |
| IREF_FB | bias, sourced by the strip | 1.5 nA | Drain and gate of the R_FED replica, which sets R_FED |
| VCN | bias voltage | 0.77 V | NMOS cascode gates |
| VCP | bias voltage | 0.1 V | Not connected in the biased core, kept so that both kits' channels share their ports |

The benches draw every reference from VDDA, so the channel power is VDDA times I(VDDA). The supply bench adds 1 pF from each IREF line to ground and feeds VCN and VCP through 20 kOhm, as a strip's bias lines would. The net `csa_out` (CSA output) is labelled in the layout, so you can probe `v(xdut.csa_out)` on either netlist.

IREF_FB sits 0.09 V to 0.12 V below VDDA at 1.14 V, so the strip's source must hold 1.5 nA with that little compliance. Current drawn out of IN saturates R_FED. The tests hold 10 pA drawn out of IN at tt, ss_hot and ff_cold on the schematic and on the extracted netlist, so any input protection must not leak outwards by more than 10 pA.

## Circuit

Every mirror and core is built from equal unit devices, so the ratios hold at every corner.

| Block | Devices | Current |
| --- | --- | --- |
| CSA core | input nfet_01v8_lvt 8 x 2.5/0.5, cascode 8 x 0.5/0.5 on VCN, input pfet_01v8_lvt 8 x 4/0.5 on VBP in its own n-well, header 16 x 1.5/4 | 8 uA |
| CSA header mirror | diode 4 x 1.5/4 on IREF_CSA, six res_xhigh_po strips (0.35/35) in series to the header gates, 206 fF MIM to VDDA | 2 uA |
| C_F and R_FED | one 2.6 um MIM unit (15 fF), eight nfet_01v8_lvt 0.42/1 in series with their gates on IREF_FB | |
| Replica core | one unit of each CSA core device, input tied to output (net rc) | 1 uA |
| R_FED replica | eight nfet_01v8_lvt 0.42/1 in parallel, diode-connected from IREF_FB to rc | 1.5 nA |
| VBP bias | header unit into an NMOS diode, mirrored to a sink under a pfet_01v8_lvt 0.8/4 diode from VDDA | 0.5 uA |
| Shaper | C_DIFF 20 units, C_SH 3 units, R_SH sixteen res_xhigh_po strips (0.35/35), C_I 2 units on OUT | |
| Shaper core | two units of each CSA core device, header 4 x 1.5/4 | 2 uA |
| Shaper header mirror | diode 1 x 1.5/4 on IREF_SH, filter as for the CSA | 0.5 uA |

The header gates reach the mirror diodes through 1.5 MOhm and are held to VDDA by 206 fF, so a fast VDDA step carries the header gates with it and their V_SG stays constant. The same filter removes the diode's and the reference line's noise.

R_FED is the eight-device string, which acts as one device of 64 times the replica's length-to-width ratio. The replica's sources sit on rc, a self-biased copy of the CSA core, so its gate tracks the input's DC level and threshold, and R_FED follows U_T over IREF_FB/64 (several hundred MOhm, tau_F of a few microseconds). Positive charge pulls `csa_out` below IN, which makes `csa_out` the source of the feedback devices and raises their V_GS, so leakage into IN lowers R_FED rather than saturating it.

The input PMOS and the VBP diode share their threshold, so each header's drain sits below VDDA by the difference of their overdrives, whatever the corner does to the threshold. The VBP sink is mirrored from a header unit, so the bias starts with IREF_CSA alone.

The shaper's stage gain is C_DIFF/C_SH. R_SH (4.1 MOhm at 27 C) with C_SH (45 fF) is the differentiator, and C_I with the 50 fF load sets the shaper core's closed-loop bandwidth, the integrating pole. The two poles interact through R_SH, and the strips' capacitance to substrate (18.5 fF for the string) takes part, so an `.ac` of the shaper at tt on the schematic fits real poles of 152.5 ns and 32.5 ns rather than the 186 ns of R_SH times C_SH (`tests/test_shaper_poles.py`).

## Departures from the plan

R_SH is a poly string instead of five linear-region MOS devices on one replica gate. MOS devices in series with a common gate act as one long device, so the string neither divides the drop nor stays linear over a 130 mV swing. The poly string is linear, and its R times C_SH moves with the res and cap corners and partly against them with temperature. IREF_FB therefore sets R_FED only.

C_DIFF/C_SH is 20 over 3 units instead of 11, because real poles give a shape factor near 0.8 rather than 1/e. One unit of C_SH would need three times the poly. The twentieth unit lifts the gain by about 5 %, so that the peak stays inside its row at both crossed passive corners with the poly's temperature coefficient counted. The margin is not even: the poly study below gives 71.4 mV and 121.7 mV there on the extracted netlist, 2 % above the low limit and 6 % below the high one.

The chain of "The design of readout front-end electronics for pixel detectors based on inverters" (section 1) has C_F = 15 fF, C_DIFF = 165 fF, C_SH = 15 fF and R_SH = 10 MOhm, a stage gain of 11. `empix predict sky130` puts that chain on this channel's core, bias, R_FED and C_I, with R_SH as a plain resistor with its 4kT/R, and prints it beside the built channel. These are its figures at tt, ss_hot and ff_cold from commit 1b91a5b. The built channel's ENC is taken with its strips' 4kT/R as well, so that both chains count their resistor noise alike.

| Chain | Peak for 1/3 fC | Peaking time | ENC |
| --- | --- | --- | --- |
| Built, C_DIFF/C_SH = 20/3 | 99.5, 85.2, 115.8 mV | 90.2, 115.8, 68.9 ns | 51.1, 57.1, 44.2 e- |
| Published, C_DIFF/C_SH = 11 | 160.0, 152.3, 167.2 mV | 78.0, 88.1, 68.4 ns | 50.8, 57.0, 43.5 e- |

The published ratio puts the peak at 152 mV to 167 mV, above the row's 130 mV at every corner, while its ENC is within 2 % of the built channel's. Its R_SH would also take 39 of the 258 kOhm strips, where the built R_SH takes 16.

The plan's PMOS cascode on VCP is left out. With the gate biased, the input PMOS is already a common-gate stage over the header, and three PMOS above an output at the input's DC level (0.43 V to 0.59 V) do not fit under 1.14 V at every corner with a fixed VCP.

## Sign-off figures

These figures come from the extracted netlist in the sign-off run of `.ci/run` on a clean clone of commit 772a946 (`signoff run signoff/frontend_sky130.toml`), which ended in SIGNOFF PASS. The corners are those of the locked limits and the two crossed passive corners of `signoff/frontend_sky130.toml`: ss_hot_rlow_chigh is ss, 85 C, 1.14 V with resistance low and capacitance high, and ff_cold_rhigh_clow is ff, -40 C, 1.26 V with resistance high and capacitance low. The mismatch column holds 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_rlow_chigh | ff_cold_rhigh_clow | Mismatch (least to greatest) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Peak for 1/3 fC | 70 to 130 mV | 93.6 | 80.9 | 107.8 | 74.5 | 116.9 | 92.7 to 94.7 |
| Peaking time | 50 to 150 ns | 111.1 | 139.3 | 87.1 | 124.3 | 97.5 | 109.3 to 113.3 |
| Power | at most 25 uW | 17.1 | 16.2 | 17.9 | 16.2 | 17.9 | 16.5 to 17.8 |
| ENC at C_DET = 100 fF | at most 120 e- | 47.8 | 53.1 | 41.5 | 55.0 | 40.2 | 47.0 to 49.3 |
| Supply step, 10 mV in 1 ns | at most 600 e- | 206.5 | 213.9 | 202.5 | 232.7 | 187.8 | 199.3 to 215.0 |
| Area | at most 2500 um2 | 2030 | | | | | |

The stretch rows are met as well: ENC at most 70 e- (55.0 at ss_hot_rlow_chigh) and the gain's sigma over mean at most 0.03 (0.0052). The five planted faults were caught: cf_doubled fails the peak row, header_short fails LVS and the supply step row, filter_short fails the supply step row, and spacing_cut fails DRC.

The layout is clean in the kit's KLayout DRC and Magic's full rules, and LVS matches. The noise bench draws its 100 pA leakage from a reverse-biased junction, so the ENC includes the leakage's shot noise (ngspice's gmin across the junction adds under 1 pA to the leakage).

ngspice 45 simulates the PDK's res_xhigh_po as a behavioural resistor without thermal noise and without its temperature coefficient, so the sign-off figures leave out both. The poly study below puts them back.

## Crossings

The three benches ran once outside CI at every crossing of the ranges, on the extracted netlist of the channel of the sign-off run. The run was made in the working tree of commit 0b19946 with `signoff/crossings_sky130.toml` as it was then committed in da67979, with

    signoff sim signoff/crossings_sky130.toml charge noise supply --samples 0 \
        --corner tt,ss_hot,ff_cold,ss_hot_rlow_chigh,ff_cold_rhigh_clow,ss_low_passives,ff_high_passives,sf,fs \
        --at temp=-40,27,85 --at vdd=1.14,1.26

`signoff/crossings_sky130.toml` adds to the sign-off corners each process corner with the passives opposite to its own (ss_low_passives, ff_high_passives) and sf and fs, so the run covers 54 combinations. Every row was met at every one of them.

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| Peak for 1/3 fC | 70 to 130 mV | 74.5 mV (greatest 116.9 mV) | ss_hot_rlow_chigh, 85 C, 1.14 V |
| Peaking time | 50 to 150 ns | 139.3 ns | ss_hot, 85 C, 1.14 V |
| Power | at most 25 uW | 18.3 uW | fs, 85 C, 1.26 V |
| ENC at C_DET = 100 fF | at most 120 e- | 56.0 e- | ss_low_passives, 85 C, 1.14 V |
| Supply step, 10 mV in 1 ns | at most 600 e- | 250 e- | ss_low_passives, -40 C, 1.14 V |

The lowest peak of the crossings is at the corner where finding 14 of the design review found 71.5 mV with the kit's model and 68.7 mV with the poly substitute before C_DIFF grew, and both crossed passive corners are now sign-off corners.

## Extraction with wire resistance

The channel is extracted with coupling capacitance only. An extraction with `parasitics = "rc"`, in a `signoff run` of the working tree of commit 1345da0 compared with `signoff sim` of the same commit, moved no figure by 1 % or more. ENC rose by 0.5 % to 0.7 %, the supply step by 0.34 % to 0.37 % and the peaking time by up to 0.23 %, and the peak fell by 0.08 %. Its specification group took 853 s, on a machine that other runs shared, against 155 s with capacitance only in the sign-off run of 772a946. That is beyond the sign-off run's 10 minute budget, so the channel keeps capacitance-only extraction.

## Studies

The tests run these studies on the schematic and on the extracted netlist, in `make test` as `.ci/run` ran it on a clean clone of commit 772a946. The figures below are from the extracted netlist unless stated. A study judges what the sign-off does not, and leaves the specification's rows to `signoff run`.

| Study | Figure | Limit |
| --- | --- | --- |
| VSS step of 10 mV, tt | 6625 e- (6242 e- by hand, 10 mV times C_DET) | 600 e-, a listed miss |
| Peak at 0 pA leakage, five sign-off corners | 74.9 mV to 117.5 mV | 70 to 130 mV |
| 100 fC, then 1/3 fC 20 us later, tt | second peak 1.000 of an isolated pulse | within 2 %, and 70 to 130 mV |
| Linearity, 1/30 fC times ten against 1/3 fC, tt | 0.46 % | 5 % |
| Gain and peaking time, 0.1 fC against 1/3 fC, tt | 0.37 % and 1.08 % | 5 % |
| Undershoot after 1/3 fC at 0 pA, five corners | 1.7 % of the peak at worst (ff_cold_rhigh_clow) | 3 % |
| Undershoot after 1/3 fC at 100 pA, five corners | 9.5 % of the peak at worst (ff_cold_rhigh_clow), 10.8 % on the schematic | reported, listed open |
| Power-up to settled, 1 pF reference lines, tt, ss at -40 C, ff at 85 C | 0.82 ms for the slowest | 5 ms |
| Saturation margin, fourteen corners, 100 pA | 52.4 mV at least (ss at -40 C, 1.26 V) | positive |
| Current drawn out of IN, tt, ss_hot, ff_cold | 10 pA passes at each | 10 pA |
| Shaper poles by `.ac`, tt, schematic | 152.5 ns and 32.5 ns, within 0.9 % and 10.3 % of the coupled hand figure | 25 % |
| Leakage shot noise in the ENC, tt, schematic | 10.75 e- of 49.0 e- (10.26 e- by hand from 0.92 t_p 2 q I) | ratio 0.8 to 1.25 |
| Charge of every test pulse | every pulse of every deck carries its stated charge | 0.1 % |

The saturation margin covers every transistor but the eight R_FED devices, which work in their linear region by design. The reverse-leakage sweep runs 10, 12.5, 15, 17.5, 20, 25, 30 and 100 pA, and its last passing step was 17.5 pA at tt and ss_hot and 15 pA at ff_cold on both netlists. Only the 10 pA step is gated.

The poly study (`tests/test_poly.py`) substitutes for each res_xhigh_po a plain resistor with the PDK's sheet resistance, end resistance, tc1 and tc2 and its thermal noise. On the extracted netlist it gives these figures at the five sign-off corners. The supply step comes from a run of the supply bench with the substitute, made after the CI run named above (`pytest tests/test_poly.py` on commit 432780d), and the other figures from that run match the CI run's. Power is left out, because no DC current flows through the resistors.

| Corner | Peak (mV) | Peaking time (ns) | ENC (e-) | Supply step (e-) |
| --- | --- | --- | --- | --- |
| tt | 93.5 | 110.9 | 50.7 | 207 |
| ss_hot | 77.6 | 131.3 | 57.8 | 223 |
| ff_cold | 112.4 | 92.3 | 42.8 | 195 |
| ss_hot_rlow_chigh | 71.4 | 117.9 | 60.0 | 243 |
| ff_cold_rhigh_clow | 121.7 | 103.7 | 41.7 | 181 |

Every figure is within its row, and the peak at ss_hot_rlow_chigh is the nearest to its limit, 2 % above 70 mV. On the schematic the greatest peak is 128.8 mV at ff_cold_rhigh_clow, 1 % below 130 mV.

The input is referred to VSS, so you must keep VSS quiet against the detector's bias. A 10 mV step on VSS reads as a full 1 fC charge, and the study stays a listed miss because the architecture, not the sizing, sets it.

The undershoot at 100 pA comes from the CSA feedback. With leakage, R_FED drops and tau_F shortens, and without pole-zero cancellation the shaper differentiates the CSA's decay. A cancellation network across C_DIFF is an open item.
