# Parasitics of the layout

Sign-off judges the extracted netlist, so the chain carries the layout's own parasitics. `empix parasitics KIT` reads the extraction (`build/extracted/channel.spice`, written by `make extract`) and writes `cells/KIT/parasitics.toml`. You run it after every change of the layout and commit the result, because a test compares the committed model with the one that the current extraction gives.

## The model

The model holds two kinds of parasitics:

| Kind | What the model holds | How a resized design is estimated |
| --- | --- | --- |
| Wiring | Every extracted capacitor, lumped onto the chain's nodes, to ground, to VDDA or to another node | Each capacitor is scaled by the footprint of the units on its net against the reference layout's. A coupling between two nets follows the smaller of the two ratios. The wiring of an inner node of R_SH, a header filter or R_FED follows the chain's drawn length, and is spread over the design's own nodes of that chain by the length that each holds. |
| Drawn junctions | The drain and source diffusion (area and perimeter) of each transistor role, per unit | Per unit, scaled by the unit's width, and measured at the unit's own reverse bias |

The extraction keeps the schematic's net names, so the ports and inner nets map onto the chain's nodes by name. Each inner node of the R_FED string takes its net, and each piece of a poly strip chain (R_SH and the two header filters) goes to the nearest strip end of the chain by its share of the chain's length. The capacitance between two pieces that fall on one chain node is left out, which is 0.1 fF of the 488.0 fF in the extraction of dd45aaf.

The schematic's devices carry no diffusion, so the tables hold only their gate-edge junction. For each role, one ngspice run per corner reads capbd of a unit with and without its drawn diffusion, with the diffusion at the node's solved level against the body. The difference, times the role's unit count, is put between the node and the body. The junctions add 28 fF at tt and move the core's unity-gain frequency from 684 MHz to 601 MHz, against 600 MHz in ngspice.

A wire's length is taken as the footprint area of the units it serves, because a track runs along them and a stub reaches each one. The same footprints make the area estimate. The committed layout scales every capacitor by exactly 1, so the agreement on this layout tests the model's mapping and not its scaling.

## The prediction

`empix predict KIT` prints each corner twice: the schematic and, beside it, the layout (the schematic with the model's parasitics). `empix agree KIT` compares the layout's figures with `signoff sim` on the extracted netlist at tt, ss_hot and ff_cold (`doc/agreement.md`).

The scaling was tried once outside CI, on a copy of dd45aaf with twelve units in the CSA's input device in place of eight. That copy was laid out and extracted (`make extract`), and `signoff sim` ran the four benches on it at tt. The committed model, scaled to the twelve units, predicted the copy before its extraction was read:

| Figure at tt | Scaled model | Model of the copy's own extraction | signoff sim on the copy |
| --- | --- | --- | --- |
| Wiring on IN (fF) | 11.31 | 11.43 | |
| Wiring on n1c (fF) | 16.15 | 17.63 | |
| Peak (mV) | 92.85 | 90.08 | 90.04 |
| Peaking time (ns) | 116.2 | 113.2 | 113.7 |
| ENC (e-) | 53.5 | 54.2 | 54.0 |
| Supply step (e-) | 231.9 | 226.6 | 226.5 |
| Unity-gain frequency (MHz) | 609 | 605 | 605 |

The scaled estimate stays within 3.1 % of ngspice, inside the tolerances of `empix agree`, while the copy's own extraction agrees within 0.5 %. `tests/test_parasitics.py` lays out and extracts the same copy in every run of the tests and holds the scaled wiring on IN and n1c within 15 % of the copy's extraction (1.0 % and 8.4 % off), and on x and xd within 5 %. The estimate misses the peak by most, because the floor plan moves tracks that the footprints do not see, such as OUT beside the CSA header's gate (below).

## What each class of capacitance moves

`empix parasitics KIT --study` runs the charge and supply benches on the extracted netlist with one class of capacitance taken out at a time, and writes `build/KIT/parasitics_study.md`. Its run on dd45aaf at tt gave these figures, against 94.88 mV, 113.3 ns and 197.2 e- on the whole extraction and 99.38 mV, 89.0 ns and 101.3 e- on the schematic:

| Taken out | Removed (fF) | Peak (mV) | Peaking time (ns) | Supply step (e-) |
| --- | --- | --- | --- | --- |
| Every wiring capacitance | 488.0 | 99.64 | 89.4 | 103.0 |
| The drawn diffusion of every transistor | | 94.72 | 112.8 | 196.9 |
| Every capacitance of IN | 9.0 | 104.88 | 114.9 | 193.7 |
| Every capacitance of csa_out | 32.6 | 102.72 | 113.6 | 199.4 |
| Every capacitance of xd (between R_I and C_DIFF) | 73.8 | 92.58 | 103.6 | 198.1 |
| Every capacitance of x (the shaper's input) | 62.0 | 94.05 | 104.7 | 181.3 |
| Every capacitance of OUT | 20.5 | 94.88 | 101.0 | 182.2 |
| Every capacitance of the R_SH strips' inner nets | 24.2 | 93.10 | 110.6 | 197.9 |
| Every capacitance of hgc (the CSA header's gate) | 68.4 | 89.37 | 108.0 | 114.4 |
| Every capacitance of hgc but its coupling to VDDA | 28.9 | 89.38 | 108.0 | 104.8 |
| The coupling of hgc to VSS | 4.8 | 94.91 | 113.3 | 169.0 |
| The coupling of hgc to VCN | 3.2 | 94.90 | 113.3 | 178.5 |
| The coupling of hgc to OUT | 2.8 | 88.88 | 107.9 | 180.8 |
| The coupling of hgc to IREF_CSA | 8.9 | 94.94 | 113.3 | 186.0 |
| The coupling of hgc to VDDA | 39.5 | 95.16 | 113.5 | 210.2 |
| Every coupling to VDDA | 196.1 | 95.44 | 112.4 | 203.9 |

The coupling of each signal net to VDDA moves the supply step by at most 3.2 e- (x), and IN, csa_out and OUT have under 2.2 fF to VDDA. The study's report lists every class.

The peaking time grows with the capacitance of the shaper's nodes. xd, x and OUT each take 8 ns to 12 ns off when removed, and 26.7 fF of it lies between x and xd, beside C_DIFF. The peak falls with the capacitance on IN and csa_out, mostly the 1.29 fF between them, which adds to C_F.

The doubled supply step comes from the CSA header's gate, not from wiring that couples VDDA into IN, csa_out or the shaper's input. C_FC holds hgc to VDDA, so that the header's gate follows a step on the supply. The 28.9 fF that hgc has to VSS, VCN, OUT, IREF_CSA and xd divide that step against C_FC, and the header's current moves with what is left. Without them the extracted channel gives 104.8 e-, close to the schematic's 101.3 e-. The same wiring closes a loop from OUT back into the CSA's bias. Its 2.8 fF give 6.0 mV of the peak and 5.3 ns of the peaking time.

The floor plan should shield hgc rather than move it. A VDDA track on either side of hgc's track turns those couplings into coupling to VDDA, which helps C_FC, while moving hgc away from its neighbours only lowers them. Taking out hgc's coupling to VDDA raises the step to 210.2 e-, which shows the sense. The channel still meets its 600 e- limit with 197 e- to 200 e- at the three corners, so the layout is unchanged and the change is left to the next layout issue (`doc/design_review.rst`).
