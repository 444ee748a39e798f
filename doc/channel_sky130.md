# SKY130 channel

The channel is a charge-sensitive amplifier (CSA) followed by a CR-RC shaper, for positive input charge, on a 1.2 V supply (1.14 V to 1.26 V, -40 C to 85 C). Both stages are cascoded inverter cores fed from VDDA through a current-source header. The gate of each input PMOS is biased from a replica instead of being tied to the input, because the LVT inverter stack does not fit under 1.14 V with its gates tied. You find the netlist in `cells/sky130/channel.spice`, sized before the sizing tool existed, and `make layout` draws the layout from it.

## Ports

| Port | Kind | Bench value | Description |
| --- | --- | --- | --- |
| IN | analog input | | Detector electrode, DC coupled, takes 0 to 100 pA of leakage flowing in |
| OUT | analog output | 50 fF into a 10 fF node | Shaper output, rises for positive charge, drives the discriminator's coupling capacitor |
| VDDA | supply | 1.2 V | Supply shared with the pixel counters |
| VSS | ground | 0 V | Quiet analog ground, substrate and input reference |
| IREF_CSA | bias, sunk by the strip | 2 uA | Drain of the CSA header's diode, mirrored 1:4 |
| IREF_SH | bias, sunk by the strip | 0.5 uA | Drain of the shaper header's diode, mirrored 1:4 |
| IREF_FB | bias, sunk by the strip | 1.5 nA | Drain of a PMOS diode, mirrored 1:1 into the R_FED replica |
| VCN | bias voltage | 0.77 V | NMOS cascode gates |
| VCP | bias voltage | 0.1 V | Not connected in the biased core, kept so that both kits' channels share their ports |

The strip sinks all three reference currents, so each flows from VDDA through the channel, and the channel power is VDDA times I(VDDA). Each sink needs its pin at least 0.3 V above VSS. The pins sit at least 0.354 V (IREF_CSA), 0.377 V (IREF_SH) and 0.604 V (IREF_FB) above VSS over -40 C to 85 C and 1.14 V to 1.26 V at every corner, all at ss, -40 C and 1.14 V. The supply-step figures hold with 1 pF from each reference line to VSS, as on the supply bench. More capacitance from a reference line to VSS raises the excursion, on IREF_CSA most, so a strip must not decouple these lines to VSS.

Every bench loads OUT as the discriminator will: a 50 fF coupling capacitor into a 10 fF input node, which a 1 GOhm restorer holds at the 0.65 V baseline (60 us). The supply bench adds 1 pF from each IREF line to ground and feeds VCN and VCP through 20 kOhm, as a strip's bias lines would. The net `csa_out` (CSA output) is labelled in the layout, so you can probe `v(xdut.csa_out)` on either netlist.

Current drawn out of IN saturates R_FED. The tests hold 10 pA drawn out of IN at tt, ss_hot and ff_cold on the schematic and on the extracted netlist, so any input protection must not leak outwards by more than 10 pA. That limit holds at the corners only: the IREF_FB mirror spreads by about 15 % (sigma) over mismatch, and in a probe of 30 samples at tt 2 failed at 10 pA.

## Circuit

Every mirror and core is built from equal unit devices, so the ratios hold at every corner.

| Block | Devices | Current |
| --- | --- | --- |
| CSA core | input nfet_01v8_lvt 8 x 2.5/0.5, cascode 8 x 0.5/0.5 on VCN, input pfet_01v8_lvt 8 x 4/0.5 on VBP in its own n-well, header 24 x 1.5/3 | 8 uA |
| CSA header mirror | diode 6 x 1.5/3 on IREF_CSA, six res_xhigh_po strips (0.35/35) in series to the header gates, 206 fF MIM to VDDA | 2 uA |
| C_F and R_FED | one 2.6 um MIM unit (15 fF), eight nfet_01v8_lvt 0.42/1 in series with their gates on fbg | |
| Replica core | one unit of each CSA core device, header 3 x 1.5/3, input tied to output (net rc) | 1 uA |
| IREF_FB mirror | pfet_01v8_lvt 0.8/4 diode on IREF_FB, one 0.8/4 output into fbg | 1.5 nA |
| R_FED replica | eight nfet_01v8_lvt 0.42/1 in parallel, diode-connected from fbg to rc | 1.5 nA |
| VBP bias | two header units into an NMOS diode, mirrored to a sink under a pfet_01v8_lvt 0.8/4 diode from VDDA | 0.67 uA |
| Shaper input | R_I, one res_xhigh_po strip 0.35/6, in series with C_DIFF (21 units) | |
| Shaper feedback | C_SH 3 units, R_SH sixteen res_xhigh_po strips (0.35/35) | |
| Shaper core | two units of each CSA core device, header 8 x 1.5/3 | 2 uA |
| Shaper header mirror | diode 2 x 1.5/3 on IREF_SH, filter as for the CSA | 0.5 uA |

The header gates reach the mirror diodes through 1.5 MOhm and are held to VDDA by 206 fF, so a fast VDDA step carries the header gates with it and their V_SG stays constant. The same filter removes the diode's and the reference line's noise. The header units are 1.5/3, and each carries 0.33 uA (0.25 uA in the shaper), so that a diode's V_SG leaves its pin 0.354 V above VSS at ss, -40 C and 1.14 V. With the 1.5/4 units of the first layout it was 0.286 V, under the strip's 0.3 V.

R_FED is the eight-device string, which acts as one device of 64 times the replica's length-to-width ratio. The replica's sources sit on rc, a self-biased copy of the CSA core, so its gate tracks the input's DC level and threshold, and R_FED scales with U_T over I_FB/64 (232.5 MOhm at tt with 100 pA of leakage, tau_F 3.5 us). With less leakage R_FED rises, and with none it is several times larger, so tau_F is as many times longer. Positive charge pulls `csa_out` below IN, which makes `csa_out` the source of the feedback devices and raises their V_GS, so leakage into IN lowers R_FED rather than saturating it. The replica's gate, fbg, sits as little as 0.12 V below VDDA (at ss, -40 C and 1.14 V), which a current from the strip could not reach, so the strip sinks IREF_FB and a PMOS mirror turns it into the replica's current. The mirror works in weak inversion and delivers 1.36 nA to 1.71 nA over the corners (fbg 0.12 V from VDDA at the low end, and the diode's V_SD only 89 mV at ff and 85 C at the high end).

The input PMOS and the VBP diode share their threshold, so each header's drain sits below VDDA by the difference of their overdrives, whatever the corner does to the threshold. The VBP sink is mirrored from header units, so the bias starts with IREF_CSA alone.

The shaper's stage gain is C_DIFF/C_SH. R_SH (4.1 MOhm at 27 C) with C_SH (45 fF) is the differentiator. R_I (43.8 kOhm) in series with C_DIFF (318 fF) gives 13.9 ns, and with the shaper core's own closed loop (about 10 ns with the discriminator's load) makes the integrating pole. An `.ac` of the shaper at tt on the schematic fits real poles of 165.5 ns and 29.6 ns (`tests/test_shaper_poles.py`).

## Departures from the plan

R_SH is a poly string instead of five linear-region MOS devices on one replica gate. MOS devices in series with a common gate act as one long device, so the string neither divides the drop nor stays linear over a 130 mV swing. The poly string is linear, and its R times C_SH moves with the res and cap corners and partly against them with temperature. IREF_FB therefore sets R_FED only.

The integrating pole is not a capacitor on OUT. With the discriminator's load, C_I on OUT set the integrating pole, so tau_I followed the MIM corner and the shaper core's g_m while tau_SH follows the poly and the MIM. No count of C_I units then held the peak inside 70 mV to 130 mV on both netlists with the poly substitute: five units gave 129.7 mV on the schematic at ff_cold_rhigh_clow and 70.0 mV extracted at ss_hot_rlow_chigh. R_I in series with C_DIFF follows the passive corners as tau_SH does, and without C_I the extracted netlist peaks nearer the schematic. The same two figures are now 127.1 mV and 73.4 mV.

C_DIFF/C_SH is 21 over 3 units instead of 11, because real poles give a shape factor near 0.8 rather than 1/e. One unit of C_SH would need three times the poly.

The chain of "The design of readout front-end electronics for pixel detectors based on inverters" (section 1) has C_F = 15 fF, C_DIFF = 165 fF, C_SH = 15 fF and R_SH = 10 MOhm, a stage gain of 11. `empix predict sky130` puts that chain on this channel's core, bias, R_FED and R_I, with R_SH as a plain resistor with its 4kT/R, and prints it beside the built channel. These are its figures at tt, ss_hot and ff_cold from commit 7d9bf96. The built channel's ENC is taken with its strips' 4kT/R as well, so that both chains count their resistor noise alike.

| Chain | Peak for 1/3 fC | Peaking time | ENC |
| --- | --- | --- | --- |
| Built, C_DIFF/C_SH = 21/3 | 99.6, 84.9, 116.5 mV | 88.8, 116.2, 66.4 ns | 56.3, 63.6, 48.6 e- |
| Published, C_DIFF/C_SH = 11 | 166.3, 159.5, 172.7 mV | 56.8, 62.4, 51.1 ns | 60.8, 69.1, 51.2 e- |

The published ratio puts the peak at 160 mV to 173 mV, above the row's 130 mV at every corner. Its R_SH would also take 39 of the 258 kOhm strips, where the built R_SH takes 16.

The plan's PMOS cascode on VCP is left out. With the gate biased, the input PMOS is already a common-gate stage over the header, and three PMOS above an output at the input's DC level (0.44 V to 0.58 V) do not fit under 1.14 V at every corner with a fixed VCP.

## Sign-off figures

These figures come from the extracted netlist in the sign-off run of `.ci/run` on a clean clone of commit 7d9bf96 (`signoff run signoff/frontend_sky130.toml`), which ended in SIGNOFF PASS. The corners are those of the locked limits and the two crossed passive corners of `signoff/frontend_sky130.toml`: ss_hot_rlow_chigh is ss, 85 C, 1.14 V with resistance low and capacitance high, and ff_cold_rhigh_clow is ff, -40 C, 1.26 V with resistance high and capacitance low. The mismatch column holds 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_rlow_chigh | ff_cold_rhigh_clow | Mismatch (least to greatest) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Peak for 1/3 fC | 70 to 130 mV | 94.9 | 81.8 | 109.6 | 76.2 | 117.6 | 94.0 to 95.7 |
| Peaking time | 50 to 150 ns | 113.3 | 144.3 | 87.5 | 122.5 | 103.5 | 111.3 to 115.3 |
| Power | at most 25 uW | 17.6 | 16.7 | 18.4 | 16.7 | 18.4 | 17.3 to 18.1 |
| ENC at C_DET = 100 fF | at most 120 e- | 49.0 | 54.3 | 42.5 | 57.4 | 40.4 | 48.2 to 49.8 |
| Supply step, 10 mV in 1 ns | at most 600 e- | 197.2 | 199.7 | 198.7 | 219.3 | 182.3 | 192.2 to 199.9 |
| Area | at most 2500 um2 | 2392 | | | | | |

The stretch rows are met as well: ENC at most 70 e- (57.4 at ss_hot_rlow_chigh) and the gain's sigma over mean at most 0.03 (0.0050). The eight planted faults were caught: cf_doubled fails the peak row, header_short fails LVS and the supply step row, filter_short fails the supply step row, spacing_cut fails DRC, tables_swap fails `empix agree`, and vbp_held and vbp_latch fail startup_supply_op (3.91 uA and 3.93 uA).

The peaking time at ss_hot is the nearest to its limit, 3.8 % under 150 ns.

The layout is clean in the kit's KLayout DRC and Magic's full rules, and LVS matches. The noise bench draws its 100 pA leakage from a reverse-biased junction, so the ENC includes the leakage's shot noise (ngspice's gmin across the junction adds under 1 pA to the leakage).

ngspice 45 simulates the PDK's res_xhigh_po as a behavioural resistor without thermal noise and without its temperature coefficient, so the sign-off figures leave out both. The poly study below puts them back.

## Start-up and references

### DC states

`tests/test_dc_states.py` searches for every DC state of the schematic. Each start holds one node low (0 V) or high (VDDA) through 1 S, or every node low or every node high, takes its operating point there, and then lets the holds go in a transient, a decade every 6 us down to 1e-16 S, and runs on to 3 ms. The held nodes are csa_out, OUT, IN, rc (replica core), fbg (R_FED replica), VBP and the three reference pins. Every start runs once with ideal sinks and once with sinks that have a strip DAC's compliance (no current below VSS, full current above about 0.3 V). The extracted netlist adds only capacitance, so the search runs on the schematic. In the run of `.ci/run` on a clean clone of commit 7d9bf96 all 42 starts ended in one state at each corner, with either kind of sink:

| Corner | Supply (uA) | IN | csa_out | OUT | rc | fbg | VBP | IREF_CSA | IREF_SH | IREF_FB |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 14.66 | 0.509 | 0.461 | 0.509 | 0.509 | 0.828 | 0.386 | 0.602 | 0.630 | 0.904 |
| ss_hot | 14.68 | 0.499 | 0.445 | 0.499 | 0.499 | 0.777 | 0.314 | 0.549 | 0.580 | 0.873 |
| ff_cold | 14.60 | 0.528 | 0.487 | 0.528 | 0.528 | 0.903 | 0.450 | 0.638 | 0.663 | 0.907 |
| ss_hot_rlow_chigh | 14.68 | 0.499 | 0.445 | 0.499 | 0.499 | 0.777 | 0.314 | 0.549 | 0.580 | 0.873 |
| ff_cold_rhigh_clow | 14.60 | 0.528 | 0.487 | 0.528 | 0.528 | 0.903 | 0.450 | 0.638 | 0.663 | 0.907 |
| ss, -40 C, 1.14 V | 14.30 | 0.582 | 0.539 | 0.582 | 0.582 | 1.017 | 0.189 | 0.354 | 0.377 | 0.604 |
| ff, 85 C, 1.14 V | 14.90 | 0.445 | 0.395 | 0.446 | 0.446 | 0.657 | 0.465 | 0.714 | 0.746 | 1.051 |

Levels are in volts. No state other than the intended one was found, so no start-up path is drawn. A second state near 5 nA from the supply had been reported at ss and -40 C from ngspice's fixed source steps. Holding and releasing the nodes did not find it, on the channel before the present change or after it, and at that corner ngspice's source-step ladders fail and fall back to its transient operating point, which is no DC solution. The study fails two planted netlists: a latch on VBP (two states at tt and at ss, -40 C, 1.14 V) and VBP tied to VDDA (one state at 3.95 uA).

### Start-up bench

`benches/startup.sp` ramps VDDA, the references and the cascode voltages from zero, with 1 pF on each reference line, in four cases: every source over 100 ns, 10 us and 1 ms, and VDDA over 10 us with the references 10 us later. Each case is judged 5 ms after its sources arrive against the bench's operating point: the supply current within 1 % and IN, csa_out and OUT within 5 mV. The operating point's own supply current must lie between 13.5 uA and 15.5 uA. The detector leakage is 0 pA, the slowest start, because only R_FED then lifts IN. The sinks have a strip DAC's compliance, and the bench integrates by backward Euler, because larger Gear steps once jumped to a spurious solution of the poly strips' voltage coefficient.

In the sign-off run of 7d9bf96 every row was met at every corner, each at -40 C and 85 C and at 1.14 V and 1.26 V (20 combinations). The largest deviations at 5 ms were 0.0003 % of the supply current and 0.038 mV (csa_out). The slowest settling into 1 % and 5 mV was:

| Case | Slowest settling | Where |
| --- | --- | --- |
| 100 ns ramp | 1.09 ms | ss_hot, -40 C, 1.26 V |
| 10 us ramp | 0.97 ms | ss_hot, -40 C, 1.26 V |
| 1 ms ramp | 0.78 ms after the ramp | ss_hot, -40 C, 1.14 V |
| References 10 us after VDDA | 0.38 ms | ss_hot_rlow_chigh, -40 C, 1.14 V |

## Crossings

The charge, noise and supply benches ran once outside CI at every crossing of the ranges, on the extracted netlist. The run was made in the working tree of commit d65f243, whose channel is that of the sign-off run above, with

    signoff sim signoff/crossings_sky130.toml charge noise supply --samples 0 \
        --corner tt,ss_hot,ff_cold,ss_hot_rlow_chigh,ff_cold_rhigh_clow,ss_low_passives,ff_high_passives,sf,fs \
        --at temp=-40,27,85 --at vdd=1.14,1.26

`signoff/crossings_sky130.toml` adds to the sign-off corners each process corner with the passives opposite to its own (ss_low_passives, ff_high_passives) and sf and fs, so the run covers 54 combinations. Every row was met at every one of them. The same command ran again on commit b8c9e9e, whose benches step up to 2 ns and 5 ns and read the peak's time between samples (`doc/ci.md`), and met every row at the same worst places with the same figures to the digits shown, except the peaking time at ss_hot, 85 C and 1.14 V, which read 144.394 ns against 144.309 ns with the old steps.

| Row | Limit | Worst | Where |
| --- | --- | --- | --- |
| Peak for 1/3 fC | 70 to 130 mV | 76.2 mV (greatest 117.6 mV) | ss_hot_rlow_chigh, 85 C, 1.14 V |
| Peaking time | 50 to 150 ns | 144.3 ns (144.4 ns on b8c9e9e) | ss_hot, 85 C, 1.14 V |
| Power | at most 25 uW | 18.9 uW | fs, 85 C, 1.26 V |
| ENC at C_DET = 100 fF | at most 120 e- | 58.5 e- | ss_low_passives, 85 C, 1.26 V |
| Supply step, 10 mV in 1 ns | at most 600 e- | 247 e- | ss_low_passives, -40 C, 1.14 V |

The start-up and compliance benches cover the same temperatures and supplies in `signoff run` itself.

## Extraction with wire resistance

The channel is extracted with coupling capacitance only. An extraction with `parasitics = "rc"`, in a `signoff run` of the working tree of commit 1345da0 compared with `signoff sim` of the same commit, moved no figure by 1 % or more on the channel of that time. ENC rose by 0.5 % to 0.7 %, the supply step by 0.34 % to 0.37 % and the peaking time by up to 0.23 %, and the peak fell by 0.08 %. Its specification group took 853 s, on a machine that other runs shared, against 155 s with capacitance only in the sign-off run of 772a946. That is beyond the sign-off run's 10 minute budget, so the channel keeps capacitance-only extraction. The comparison has not been repeated on the present layout.

## Studies

The tests run these studies on the schematic and on the extracted netlist, in `make test` as `.ci/run` ran it on a clean clone of commit 7d9bf96. The figures below are from the extracted netlist unless stated. A study judges what the sign-off does not, and leaves the specification's rows to `signoff run`.

| Study | Figure | Limit |
| --- | --- | --- |
| VSS step of 10 mV, tt | 6497 e- (6242 e- by hand, 10 mV times C_DET) | 600 e-, a listed miss |
| Peak at 0 pA leakage, five sign-off corners | 76.2 mV to 117.7 mV (79.9 mV to 124.2 mV on the schematic) | 70 to 130 mV |
| 100 fC, then 1/3 fC 20 us later, tt | second peak 1.000 of an isolated pulse | within 2 %, and 70 to 130 mV |
| Linearity, 1/30 fC times ten against 1/3 fC, tt | 0.08 % | 5 % |
| Gain and peaking time, 0.1 fC against 1/3 fC, tt | 0.07 % and 0.35 % | 5 % |
| Undershoot after 1/3 fC at 0 pA, five corners | 1.7 % of the peak at worst (ff_cold_rhigh_clow) | 3 % |
| Undershoot after 1/3 fC at 100 pA, five corners | 8.4 % of the peak at worst (ff_cold_rhigh_clow), 11.4 % on the schematic | reported, listed open |
| Power-up to settled, a ramp of 1 us, 1 pF reference lines, tt, ss at -40 C, ff at 85 C | 0.145 ms for the slowest (csa_out, ss at -40 C) | 5 ms |
| Saturation margin, fifteen corners, 100 pA | 38.8 mV at least (the IREF_FB diode at ff, 85 C, 1.14 V) | positive |
| Current drawn out of IN, tt, ss_hot, ff_cold | 10 pA passes at each | 10 pA |
| Shaper poles by `.ac`, tt, schematic | 165.5 ns and 29.6 ns, within 0.8 % and 3.6 % of the coupled hand figure | 25 % |
| Leakage shot noise in the ENC, tt, schematic | 10.91 e- of 51.91 e- (10.10 e- by hand from w t_p 2 q I) | ratio 0.8 to 1.25 |
| DC states, seven corners, schematic | one state at each | one conducting state |
| Charge of every test pulse | every pulse of every deck carries its stated charge | 0.1 % |

The saturation margin covers every transistor but the eight R_FED devices, which work in their linear region by design. The reverse-leakage sweep runs 10, 12.5, 15, 17.5, 20, 25, 30 and 100 pA, and its last passing step was 17.5 pA at tt and ss_hot and 15 pA at ff_cold on both netlists. Only the 10 pA step is gated.

The poly study (`tests/test_poly.py`) substitutes for each res_xhigh_po a plain resistor with the PDK's sheet resistance, end resistance, tc1 and tc2 and its thermal noise. It runs at the five sign-off corners and at ss, -40 C, 1.14 V with both passives high, where the poly's temperature coefficient lengthens the peaking time most. On the extracted netlist it gives these figures. Power is left out, because no DC current flows through the resistors.

| Corner | Peak (mV) | Peaking time (ns) | ENC (e-) | Supply step (e-) |
| --- | --- | --- | --- | --- |
| tt | 94.8 | 112.9 | 54.0 | 197 |
| ss_hot | 78.9 | 132.3 | 62.6 | 209 |
| ff_cold | 113.7 | 95.1 | 45.1 | 190 |
| ss_hot_rlow_chigh | 73.4 | 113.9 | 65.6 | 230 |
| ff_cold_rhigh_clow | 121.6 | 113.9 | 43.3 | 175 |
| ss, -40 C, 1.14 V, passives high | 88.7 | 145.1 | 46.9 | 199 |

Every figure is within its row. The nearest to their limits are the peak at ss_hot_rlow_chigh, 4.8 % above 70 mV, the peaking time at ss, -40 C with both passives high, 3.3 % under 150 ns, and on the schematic the peak at ff_cold_rhigh_clow, 127.1 mV, 2.2 % under 130 mV. With the strips' thermal noise the ENC comes within 4.4 e- of the 70 e- stretch row at ss_hot_rlow_chigh.

The input is referred to VSS, so you must keep VSS quiet against the detector's bias. A 10 mV step on VSS reads as a full 1 fC charge, and the study stays a listed miss because the architecture, not the sizing, sets it.

The undershoot at 100 pA comes from the CSA feedback. With leakage, R_FED drops and tau_F shortens, and without pole-zero cancellation the shaper differentiates the CSA's decay. A cancellation network across C_DIFF is an open item.
