# SKY130 channel

The channel is a charge-sensitive amplifier (CSA) followed by a CR-RC shaper, for positive input charge, on a 1.2 V supply (1.14 V to 1.26 V, -40 C to 85 C). Both stages are cascoded inverter cores fed from VDDA through a current-source header, with the input PMOS gate biased (`core = "biased"`), because the LVT inverter stack does not fit under 1.14 V with its gates tied. You find the netlist in `cells/sky130/channel.spice`, hand-sized, and `make layout` draws the layout from it.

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

IREF_FB sits 0.09 V to 0.12 V below VDDA at 1.14 V, so the strip's source must hold 1.5 nA with that little compliance. Current drawn out of IN saturates R_FED, and the CSA leaves its range beyond 15 pA out of the input (at ff_cold, 17.5 pA at tt and ss_hot), so any input protection must not leak outwards by more than that.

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
| Shaper | C_DIFF 19 units, C_SH 3 units, R_SH sixteen res_xhigh_po strips (0.35/35), C_I 2 units on OUT | |
| Shaper core | two units of each CSA core device, header 4 x 1.5/4 | 2 uA |
| Shaper header mirror | diode 1 x 1.5/4 on IREF_SH, filter as for the CSA | 0.5 uA |

The header gates reach the mirror diodes through 1.5 MOhm and are held to VDDA by 206 fF, so a fast VDDA step carries the header gates with it and their V_SG stays constant. The same filter removes the diode's and the reference line's noise.

R_FED is the eight-device string, which acts as one device of 64 times the replica's length-to-width ratio. The replica's sources sit on rc, a self-biased copy of the CSA core, so its gate tracks the input's DC level and threshold, and R_FED follows U_T over IREF_FB/64 (several hundred MOhm, tau_F of a few microseconds). Positive charge pulls `csa_out` below IN, which makes `csa_out` the source of the feedback devices and raises their V_GS, so leakage into IN lowers R_FED rather than saturating it.

The input PMOS and the VBP diode share their threshold, so each header's drain sits below VDDA by the difference of their overdrives, whatever the corner does to the threshold. The VBP sink is mirrored from a header unit, so the bias starts with IREF_CSA alone.

The shaper's stage gain is C_DIFF/C_SH, and R_SH with C_SH is the differentiator (tau_SH = 4.1 MOhm times 45 fF, about 190 ns at tt). C_I and the 50 fF load set the shaper core's closed-loop bandwidth, the integrating pole tau_I, well below tau_SH/4, so that the two poles of (C_DIFF/C_SH) s tau_SH / (1 + s tau_SH + s^2 tau_SH tau_I) are real.

## Departures from the plan

R_SH is a poly string instead of five linear-region MOS devices on one replica gate. MOS devices in series with a common gate act as one long device, so the string neither divides the drop nor stays linear over a 130 mV swing. The poly string is linear, and its R times C_SH moves with the res and cap corners and partly against them with temperature. IREF_FB therefore sets R_FED only.

C_DIFF/C_SH is about 6 (19 over 3 units) instead of 11, because real poles give a shape factor near 0.8 rather than 1/e. One unit of C_SH would need three times the poly.

The plan's PMOS cascode on VCP is left out. With the gate biased, the input PMOS is already a common-gate stage over the header, and three PMOS above an output at the input's DC level (0.43 V to 0.59 V) do not fit under 1.14 V at every corner with a fixed VCP.

## Sign-off figures

These figures come from the extracted netlist in the sign-off run of `.ci/run` on a clean clone of commit b372998 (`signoff run signoff/frontend_sky130.toml`), which ended in SIGNOFF PASS. The run of commit 3205c55 gave the same figures. The mismatch columns are 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | Mismatch (least to greatest) |
| --- | --- | --- | --- | --- | --- |
| Peak for 1/3 fC | 70 to 130 mV | 89.7 | 77.5 | 103.3 | 88.5 to 90.3 |
| Peaking time | 50 to 150 ns | 107.3 | 134.7 | 84.1 | 105.5 to 111.3 |
| Power | at most 25 uW | 17.1 | 16.2 | 17.9 | 16.4 to 17.6 |
| ENC at C_DET = 100 fF | at most 120 e- | 46.7 | 51.7 | 40.5 | 46.2 to 47.9 |
| Supply step, 10 mV in 1 ns | at most 600 e- | 199.9 | 207.7 | 195.7 | 195.2 to 209.0 |
| Area | at most 2500 um2 | 2030 | | | |

The stretch rows are met as well: ENC at most 70 e- (51.7 at ss_hot) and the gain's sigma over mean at most 0.03 (0.0054). The layout is clean in the kit's KLayout DRC and Magic's full rules, and LVS matches.

ngspice 45 simulates the PDK's res_xhigh_po as a behavioural resistor without thermal noise and without its temperature coefficient, so these figures leave out both. The study `tests/test_poly.py` substitutes a plain resistor with the PDK's sheet resistance, end resistance and tc1 and tc2. On the extracted netlist it gives peaks of 89.6, 74.4 and 107.5 mV, peaking times of 107.1, 126.9 and 89.1 ns and ENC of 49.5, 56.7 and 41.7 e- at tt, ss_hot and ff_cold, every one within its row. The ss_hot peak is then the closest figure to its limit, 6 % above 70 mV.

## Studies

The tests run these studies on the schematic and on the extracted netlist. The figures below are from the extracted netlist at tt unless stated, in `make test` as `.ci/run` ran it on a clean clone of commit b372998.

| Study | Figure | Limit |
| --- | --- | --- |
| VSS step of 10 mV | 6572 e- (6242 e- by hand, 10 mV times C_DET) | 600 e-, a listed miss |
| Leakage 0 and 100 pA | peak within the row at both, at three corners | 70 to 130 mV |
| 100 fC, then 1/3 fC 20 us later | second peak equal to an isolated pulse | 70 to 130 mV |
| Linearity, 1/30 fC times ten against 1/3 fC | 0.47 % | 5 % |
| Gain and peaking time, 0.1 fC against 1/3 fC | 0.38 % and 1.12 % | 5 % |
| Undershoot after 1/3 fC at 0 pA | 1.2 % of the peak | 3 % |
| Undershoot after 1/3 fC at 100 pA | 6.9 % of the peak | reported |
| Power-up to settled, 1 pF reference lines, tt, ss at -40 C, ff at 85 C | 0.60 ms to 0.82 ms | 5 ms |
| Crossings (ss, tt at -40 C, ff, tt at 85 C, sf, fs, opposite passives) | every row met, worst peak 83.8 mV, ENC 55.2 e-, supply step 240 e- | the specification's rows |
| Saturation margin of every transistor, 12 corners, 100 pA | 52.4 mV at least | positive |

The input is referred to VSS, so you must keep VSS quiet against the detector's bias. A 10 mV step on VSS reads as a full 1 fC charge, and the study stays a listed miss because the architecture, not the sizing, sets it.

The undershoot at 100 pA comes from the CSA feedback. With leakage, R_FED drops and tau_F shortens, and without pole-zero cancellation the shaper differentiates the CSA's decay. A cancellation network across C_DIFF is an open item.
