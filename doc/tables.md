# gm/ID tables

empix sizes from gm/ID tables that it builds itself with ngspice. A table holds one device at one width, one process corner and one temperature, swept over its gate, drain and body voltages at every length of the kit's list. Every device has tables at the sweep's width of 2.5 um, and the SKY130 LVT devices also at the unit widths of the channel. The tables live in `build/tables/KIT/DEVICE_CORNER_TEMP.npz` at 2.5 um and in `build/tables/KIT/DEVICE_wWIDTH_CORNER_TEMP.npz` at another width, with the decimal point written as `p` (`nfet_01v8_lvt_w0p5_tt_27.npz` for 0.5 um). They are never committed.

![gm/ID charts of the SKY130 devices](tables_sky130.png)

![gm/ID charts of the SG13G2 devices](tables_sg13g2.png)

The two figures above show every device of each kit at tt, 27 C, W = 2.5 um and L = 0.5 um. They were drawn with `empix plots sky130 --summary doc/tables_sky130.png` and `empix plots sg13g2 --summary doc/tables_sg13g2.png`. `empix plots KIT` draws one chart of each device at four lengths into `build/tables/KIT/plots/`. It needs matplotlib (`pip install -e '.[plots]'`).

## What is swept

| Axis | Points |
| --- | --- |
| V_GS | 0 to 1.5 V in 10 mV steps |
| V_DS | 0 to 0.19 V in 10 mV steps, then 0.2 to 1.5 V in 50 mV steps |
| V_SB | 0, 0.2, 0.4 and 0.6 V |
| L | the kit's list below |
| W | 2.5 um, and the widths below |
| Process and temperature | tt, ss and ff at -40, 27 and 85 C, one table each at each width |

| Kit | Device | Lengths (um) |
| --- | --- | --- |
| sky130 | nfet_01v8, pfet_01v8 | 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 1, 1.25, 1.5, 2, 2.5, 3, 4 |
| sky130 | nfet_01v8_lvt, pfet_01v8_lvt | 0.35, 0.4, 0.45, 0.5, 0.6, 0.75, 1, 1.25, 1.5, 2, 2.5, 3, 4 |
| sg13g2 | sg13_lv_nmos, sg13_lv_pmos | 0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 1, 1.25, 1.5, 2, 2.5, 3, 4 |

| Kit | Device | Widths besides 2.5 um (um) |
| --- | --- | --- |
| sky130 | nfet_01v8_lvt | 0.42, 0.5, 1.25 |
| sky130 | pfet_01v8_lvt | 0.8, 1.5, 4 |

Voltages are magnitudes. A pmos is swept with its gate, drain and body at -V_GS, -V_DS and +V_SB against a grounded source, and the lookup reads it as it reads an nmos. The kit description (`empix/kits/KIT.toml`, section `[sweep]`) holds the grid, the lengths, the widths and the model's parameter names. A device's extra widths are listed as `widths = [...]` under `[sweep.devices.NAME]`.

Each point stores the quantities below. I_D is the current into the drain through an ammeter, so it keeps the sign of the device (negative for a pmos), and the lookup returns its magnitude. The others are the model's operating-point parameters. The capacitances include overlap and, for C_dd and C_ss, the junction, because the models keep those out of their intrinsic figures.

The capacitances form the device's matrix C_xy = -dQ_x/dV_y between two terminals and C_xx = dQ_x/dV_x on a terminal itself, with the gate, drain and source rows stored and the body's row following from them. The matrix is not symmetric, because the channel charge splits between drain and source by the bias. At the CSA input unit's bias (nfet_01v8_lvt 2.5/0.5 um at tt, V_GS = 0.508 V, V_DS = 0.164 V), C_dg is 2.47 fF against a C_gd of 0.92 fF, and C_ds is -1.86 fF against a C_sd of -0.12 fF. ngspice gives BSIM4's terms between two terminals as dQ_x/dV_y and PSP's as -dQ_x/dV_y, hence the signs in the formulas. C_ds and C_sd are small or negative, so the lookup interpolates them linearly.

| Quantity | Unit | SKY130 (BSIM4) | SG13G2 (PSP) |
| --- | --- | --- | --- |
| ID | A | ammeter | ammeter |
| GM, GDS, GMB | S | gm, gds, gmbs | gm, gds, gmb |
| CGG | F | cgg + cgso + cgdo + cgbo | cgg + cgsol + cgdol |
| CGS | F | cgso - cgs | cgs + cgsol |
| CGD | F | cgdo - cgd | cgd + cgdol |
| CDD | F | cdd + cgdo + capbd | cdd + cgdol + cjd |
| CDG | F | cgdo - cdg | cdg + cgdol |
| CDS | F | -cds | cds |
| CSG | F | cgso - csg | csg + cgsol |
| CSD | F | -csd | csd |
| CSS | F | css + cgso + capbs | css + cgsol + cjs |
| VT, VDSAT | V | vth, vdsat | vth, vdss |
| STH | A^2/Hz | white drain-current noise | white drain-current noise |
| SFL | A^2/Hz | flicker density at 1 Hz | flicker density at 1 Hz |
| EF | | flicker slope, S ~ 1/f^EF | flicker slope |

The noise quantities sit on a coarser grid: V_GS in 50 mV steps, V_DS at 0.1, 0.2, 0.3, 0.5, 0.7, 0.9, 1.2 and 1.5 V, and the same V_SB and lengths. They come from `.noise` at 1 Hz and 10 Hz with every drain current summed into one output through unity-gain CCVSs. ngspice reports each device's noise generators apart, so STH is the sum of a device's white generators (channel, gate and series resistances) and SFL its flicker generator.

### Widths

The SKY130 models are binned in W, so a table drawn at 2.5 um does not scale by W/2.5 to a narrower or wider device. A direct `.op` of each unit device at its own width and at the channel's bias (tt, 27 C, schematic) against the 2.5 um table scaled to that width gives these ratios (`tests/test_tables_channel.py` on commit 6d22efc):

| Unit | Device | W/L (um) | I_D | g_m | g_ds | C_gs |
| --- | --- | --- | --- | --- | --- | --- |
| XMN2_0 | nfet_01v8_lvt | 0.5/0.5 | 0.860 | 0.944 | 0.883 | 1.110 |
| XMNB | nfet_01v8_lvt | 1.25/0.5 | 1.073 | 1.074 | 1.232 | 1.060 |
| XMP4_0 | pfet_01v8_lvt | 4/0.5 | 1.250 | 1.193 | 1.154 | 1.215 |
| XMP5_0 | pfet_01v8_lvt | 1.5/4 | 0.947 | 0.968 | 0.949 | 0.987 |
| XMPB | pfet_01v8_lvt | 0.8/4 | 0.918 | 0.961 | 0.913 | 0.985 |

The LVT devices therefore also have tables at the unit widths of `cells/sky130/channel.spice`. The table at the unit's own width lies within 0.6 % of the same `.op` on all four quantities. nfet_01v8, pfet_01v8 and the SG13G2 devices have the 2.5 um tables only.

## Building

Build every table of both kits with:

    make tables

or one kit, or part of it, with `empix tables KIT`:

    empix tables sky130
    empix tables sg13g2 --device sg13_lv_nmos --corner tt --temp 27

One ngspice process builds one table. It loads the models once, runs two nested DC sweeps (V_GS inside V_DS) over all lengths and V_SB values as separate instances, then the noise points, and writes binary raw files that empix reads. `empix tables` builds every width of every device, runs one table a core (or `--jobs N` at once, one a core by default as `nproc` counts them) and prints each table as it finishes, with its time. A table is written to a temporary file and renamed, so a stopped build leaves no half table. Each table stores its build settings, units and the deck that made it, and a table whose stored deck and format match the ones a build would use is kept rather than built again. The model files themselves are not compared, so delete `build/tables` after a PDK is updated in place.

CI and `make test` build only the set that they use, with `make ci-tables` (`empix tables KIT --ci`). That set holds the channel's devices (`[devices]` of the kit) with every width at the process and temperature of each corner of the locked specification (tt at 27 C, ss at 85 C and ff at -40 C), and the entries `[[sweep.ci]]` of the kit description, each with its reason: nfet_01v8 and pfet_01v8 at tt and 27 C for the direct checks, every device at tt with -40 C and 85 C for the weak-inversion check below, and the IREF_FB mirror's two widths at ss with -40 C and at ff with 85 C. That comes to 38 SKY130 tables of the 90 and 10 SG13G2 tables of the 18. A test that reads a table outside the set fails with the table's name and the command that builds it.

On this machine (8 cores shared with other work, at a load average near 11), `empix tables sky130 --jobs 4` built its 90 tables in 253.8 s, 8.6 s to 18.1 s a table with four at once, and `empix tables sg13g2 --jobs 4` built its 18 tables in 90.1 s, 15.5 s to 22.1 s a table, both on commit cc5e4f7. A SKY130 table takes 18 MB to 25 MB, and the 90 of them 1.7 GB. An SG13G2 table takes about 25 MB.

## Querying

The lookup follows the gm/ID habit. Give L, V_DS and V_SB, and either V_GS or one target that fixes it:

```python
from empix.tables.lookup import load_table, lookup

table = load_table("sky130", "nfet_01v8_lvt", "tt", 27)
table.lookup("GM_ID", L=0.5, VDS=0.6, VSB=0, ID_W=2e-6)        # gm/ID at 2 uA/um
table.vgs_for(L=0.5, VDS=0.6, VSB=0, GM_ID=15)                  # V_GS for gm/ID = 15
lookup("sg13g2", "sg13_lv_pmos", "FT", "ss", 85, L=1, VDS=0.6, VSB=0, VGS=0.7)
narrow = load_table("sky130", "nfet_01v8_lvt", "tt", 27, width=0.5)
```

From the shell:

    empix lookup sky130 nfet_01v8_lvt GM_ID L=0.5 VDS=0.6 VSB=0 ID_W=2e-6
    empix lookup sky130 nfet_01v8_lvt GM_ID L=0.5 VDS=0.6 VSB=0 ID_W=2e-6 --width 0.5

`load_table(kit, device, process, temp, width=None)` takes the width in um, and None (or no `--width`) takes the 2.5 um table. `table.width` is the table's own width, and quantities such as I_D, g_m and the capacitances are those of one device of that width. To size a group of units, scale the table of the unit's width by the number of units.

A quantity is one of the table's, `W`, `FT` (g_m / 2 pi C_gg), `GAMMA` (S_th / 4kT g_m), or a ratio of two such as `GM_ID`, `ID_W`, `GM_GDS` or `CGG_W`. An inverse lookup bisects V_GS on the lookup's own interpolation. Where the target is crossed more than once, it takes the crossing at the highest V_GS, which is the strong-inversion side of the gm/ID peak and the side of I_D above the leakage floor.

V_GS and V_DS are interpolated linearly, and V_SB by a parabola through three neighbouring points. Quantities that are positive at every neighbour are interpolated on a log scale. L and W are not interpolated: a length must be one of the table's, and a width one of the device's. The SKY130 models are binned in L and bend within each bin, and interpolating I_D between neighbouring table lengths would be up to 2.6 % off a direct `.op` on nfet_01v8, 9.9 % on pfet_01v8, 4.3 % on nfet_01v8_lvt and 1.5 % on sg13_lv_nmos (`tests/test_tables_lengths.py`).

A point outside the grid, a length that is not in the table, a width that has no table, a target that the table cannot reach, an unknown quantity, device, corner or kit (`nokit`), an unset `PDK_ROOT` and a missing, truncated or garbled table each raise `TableError` with one line. Nothing extrapolates.

## Checks

`make test` runs these checks against ngspice. The figures are those of `pytest tests/test_tables_*.py` on commit ea65c9c, and those of the widths on commit 6d22efc.

### Lookup against a direct .op

20 fixed-seed random points per device at tt and 27 C, with V_GS, V_DS and V_SB off the grid, L one of the table's, and V_DS at least 50 mV above the table's V_DSAT. I_D and g_m must lie within 1 %, and g_ds and the capacitances within 3 %. Worst errors, in %:

| Device | I_D | g_m | g_ds | C_gg | C_gs | C_gd | C_dd |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 0.42 | 0.13 | 0.46 | 0.05 | 0.07 | 0.47 | 0.38 |
| pfet_01v8 | 4.15 | 0.23 | 1.66 | 0.06 | 0.11 | 0.20 | 0.07 |
| nfet_01v8_lvt | 0.14 | 0.37 | 0.67 | 0.04 | 0.02 | 0.83 | 0.72 |
| pfet_01v8_lvt | 0.10 | 0.33 | 1.08 | 0.14 | 0.13 | 0.57 | 0.14 |
| sg13_lv_nmos | 0.14 | 0.19 | 2.21 | 0.16 | 0.21 | 1.59 | 0.93 |
| sg13_lv_pmos | 0.13 | 0.17 | 0.44 | 0.06 | 0.32 | 0.51 | 0.41 |

The drain and source rows of the capacitance matrix (C_dg, C_ds, C_sg, C_sd and C_ss) are judged against C_gg at the same point, because C_sd is a few aF in saturation and changes sign near V_DS = 0. They must lie within 3 % of C_gg, and the worst is 0.15 % (C_ds of pfet_01v8_lvt), on commit cc5e4f7.

A point that missed in an earlier draw stays in the test beside the new draw. The I_D of pfet_01v8 misses 1 % at such a point (L = 0.25 um, V_GS = 0.227 V, V_DS = 0.853 V, V_SB = 0.118 V), where the device carries 1.5 pA and the V_SB parabola does not follow the current. It is listed on `signoff/pending`. The nfet_01v8 point kept in the same way (1.66 % with V_SB up to 0.4 V) now passes, because the parabola at V_SB = 0.327 V runs through 0.2, 0.4 and 0.6 V. The grid reaches 0.6 V because the channel's feedback devices have their sources at the input level, about 0.5 V above their body.

### Second simulation of the formulas

At L = 0.5 um, V_GS = 0.8 V, V_DS = 0.9 V and V_SB = 0.2 V, an `.ac` at 1 MHz drives the gate, the drain and the source in turn and takes g_m, g_ds and the nine capacitances from the terminal currents. The table agrees within 1.3 % on both SKY130 LVT devices and within 0.6 % on both SG13G2 devices, except C_gd of pfet_01v8_lvt. That C_gd is only 0.05 fF, and the terminal admittance adds about 2.5 aF through the series source resistance, so the `.ac` reads 4.6 % more (listed). The drain and source rows, judged against C_gg as above, lie within 1.6 % of C_gg on all four devices, which also confirms the signs of their formulas.

### Noise

At L = 0.5 um, V_GS = 0.8 V, V_DS = 0.9 V and V_SB = 0, a direct `.noise` of one nfet_01v8_lvt and one sg13_lv_nmos agrees with the table's STH + SFL/f^EF within 0.001 % at 1 Hz and at 10 MHz (limit 2 %). This point is on the noise grid, so the check covers the sweep, the generator split and the file, not the interpolation.

gamma = S_th / (4kT g_m) must lie between 0.5 and 2 in strong inversion (V_GS - V_T at least 0.2 V) and saturation (V_DS at least 0.1 V above V_DSAT), at tt and 27 C:

| Device | gamma |
| --- | --- |
| nfet_01v8 | 0.96 to 3.12 (listed) |
| pfet_01v8 | 0.93 to 2.22 (listed) |
| nfet_01v8_lvt | 1.49 to 15.56 (listed) |
| pfet_01v8_lvt | 0.70 to 0.90 |
| sg13_lv_nmos | 0.77 to 1.58 |
| sg13_lv_pmos | 1.41 to 2.42 (listed) |

The high figures are what the models give at large overdrive, and the tables keep them. A chain that takes gamma from the tables therefore sees the model's noise, not a textbook 2/3.

### Hand check of weak inversion

The peak of g_m/I_D at L = 4 um, V_DS = 0.6 V and V_SB = 0 must lie between 1/(1.7 U_T) and 1/(1.1 U_T) and fall as the temperature rises. Peaks in 1/V:

| Device | -40 C | 27 C | 85 C |
| --- | --- | --- | --- |
| nfet_01v8 | 33.78 | 26.31 | 22.07 |
| pfet_01v8 | 30.20 | 26.91 | 23.55 |
| nfet_01v8_lvt | 39.58 | 31.00 | 26.06 |
| pfet_01v8_lvt | 31.73 | 25.71 | 21.70 |
| sg13_lv_nmos | 40.71 | 31.73 | 26.41 |
| sg13_lv_pmos | 41.78 | 31.95 | 26.14 |

The bounds are 29.28 to 45.25 at -40 C, 22.74 to 35.15 at 27 C and 19.06 to 29.46 at 85 C. Every peak falls with temperature. At 85 C the highest value of pfet_01v8_lvt and of sg13_lv_nmos sits at V_GS = 0, the end of the table, so the table does not hold the peak itself. A direct `.op` puts it at -0.04 V and -0.02 V, inside the bounds. Both cases are listed.

The tables also carry their polarity. Every n table's stored I_D is positive and every p table's negative, |V_T| lies between 0.21 and 1.12 V, and at |V_GS| = |V_DS| = 1.2 V an n device carries at least 2.07 times the current per width of the p device of its flavour at every length. A p table loaded under an n device's name fails this check.

### The CSA input unit

The SKY130 channel's input unit, nfet_01v8_lvt 2.5/0.5 um, sits at V_GS = 0.508 V and V_DS = 0.164 V at tt on the schematic. The table gives g_m = 21.48 uS and g_ds = 0.563 uS there, 0.05 % and 0.13 % from the channel's own `.op` (limit 3 %). The 0.5 um wide cascode units are printed for information only. Scaled from the 2.5 um table, they read 0.944 of their g_m and 0.883 of their g_ds, which is why the tables hold the unit widths.

### Width tables

Each extra width of each device is compared with a direct `.op` at the same width at four fixed points, from weak to strong inversion and each in saturation (`tests/test_tables_widths.py`). The points are L = 1 um at V_GS = 0.3517 V, L = 0.5 um at 0.5234 V, L = 4 um at 0.7777 V and L = 0.35 um at 1.1234 V, with V_DS and V_SB off the grid. The limits are those of the random points above. Every width lies within them. Worst errors, in %:

| Device | W (um) | I_D | g_m | g_ds | C_gg | C_gs | C_gd | C_dd |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8_lvt | 0.42 | 0.13 | 0.27 | 0.14 | 0.01 | 0.01 | 0.02 | 0.03 |
| nfet_01v8_lvt | 0.5 | 0.12 | 0.26 | 0.13 | 0.01 | 0.01 | 0.02 | 0.03 |
| nfet_01v8_lvt | 1.25 | 0.09 | 0.21 | 0.13 | 0.00 | 0.01 | 0.02 | 0.03 |
| pfet_01v8_lvt | 0.8 | 0.04 | 0.04 | 0.14 | 0.10 | 0.09 | 0.03 | 0.01 |
| pfet_01v8_lvt | 1.5 | 0.05 | 0.04 | 0.19 | 0.09 | 0.09 | 0.03 | 0.01 |
| pfet_01v8_lvt | 4 | 0.09 | 0.08 | 0.13 | 0.09 | 0.13 | 0.03 | 0.01 |

The drain and source rows lie within 0.07 % of C_gg at every width.

At the channel's bias, the 0.5 um table reads XMN2_0 within 0.13 % on I_D and 0.16 % on g_m, and the 4 um table reads XMP4_0 within 0.05 % on both, against a direct `.op` (limit 1 % on I_D and g_m, `tests/test_tables_channel.py`).
