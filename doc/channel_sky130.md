# SKY130 channel

The channel is a charge-sensitive amplifier (CSA) followed by a CR-RC shaper, for positive input charge, on a 1.2 V supply (1.14 V to 1.26 V). Both stages are cascoded inverter cores fed from VDDA through a current-source header, with the input PMOS gate biased (`core = "biased"`), because the LVT inverter stack does not fit under 1.14 V with its gates tied. The netlist is `cells/sky130/channel.spice`, hand-sized, and the layout is drawn from it by `make layout`.

## Ports

| Port | Kind | Bench value | Description |
| --- | --- | --- | --- |
| IN | analog input | | Detector electrode, DC coupled, carries the detector leakage (0 to 100 pA) |
| OUT | analog output | 50 fF load | Shaper output, rises for positive charge |
| VDDA | supply | 1.2 V | Supply shared with the pixel counters |
| VSS | ground | 0 V | Quiet analog ground, substrate and input reference |
| IREF_CSA | bias, sunk by the strip | 2 uA | Drain of the CSA header's diode, mirrored 1:4 |
| IREF_SH | bias, sunk by the strip | 0.5 uA | Drain of the shaper header's diode, mirrored 1:4 |
| IREF_FB | bias, sourced by the strip | 1.5 nA | Drain and gate of the R_FED replica, which sets R_FED |
| VCN | bias voltage | 0.77 V | NMOS cascode gates |
| VCP | bias voltage | 0.1 V | Not connected in the biased core, kept so that both kits' channels share their ports |

The benches draw every reference from VDDA, so the channel power is VDDA times I(VDDA). The net `csa_out` (CSA output) is labelled in the layout.

## Circuit

The CSA core runs at 8 uA. Its input NMOS (nfet_01v8_lvt, 20/0.5) is cascoded by a second NMOS on VCN. Above the output sit the input PMOS (pfet_01v8_lvt, 32/0.5), with its gate on VBP and its own n-well on its source, and the header. The header (pfet_01v8_lvt, 24/4) is a 1:4 mirror of the diode on IREF_CSA, whose gate reaches the header through a 1.43 MOhm res_xhigh_po string and is held to VDDA by a 206 fF MIM capacitor, so the header's gate follows a fast VDDA step and its V_SG stays constant.

C_F is one MIM unit of 15 fF (2.6 um square). R_FED is eight nfet_01v8_lvt devices (0.42/1) in series with a common gate. Its replica is eight of the same devices in parallel, diode-connected and fed by IREF_FB, with their sources on a self-biased copy of the CSA core at 1/8 of its current, so the replica sits at the input's DC level. The series string is one device of 64 times the replica's length-to-width ratio, so R_FED follows U_T over IREF_FB/64. Positive charge pulls `csa_out` below IN, which makes `csa_out` the feedback device's source and raises its V_GS, so the detector leakage lowers R_FED rather than saturating it.

VBP comes from one diode-connected pfet_01v8_lvt (0.8/4) from VDDA, on a 0.5 uA sink mirrored from the replica core. The input PMOS and this diode share their threshold, so each header's drain sits below VDDA by the difference of their overdrives, about 0.35 V at tt, whatever the corner does to the threshold. That keeps the header saturated with room for the input PMOS at 1.14 V.

The shaper is a core of the same form at 2 uA. C_DIFF (18 units) couples `csa_out` into its input, and C_SH (3 units) with R_SH in parallel is its feedback, a differentiator with tau_SH = R_SH C_SH. R_SH is a string of sixteen res_xhigh_po strips (0.35/35), 3.8 MOhm in all. Two more units (C_I) load OUT, so that the shaper's closed-loop bandwidth, the integrating pole tau_I, is set by design at about a fifth of tau_SH, and the stage's two poles stay real.

## Departures from the plan

The plan's R_SH was a string of five linear-region MOS devices with one gate voltage from a replica. Devices in series with a common gate behave as one long device, so the drop does not divide evenly, and a weak-inversion channel saturates at a few U_T. A 130 mV shaper swing then leaves the string far from linear. A behavioural shaper with five nfet_01v8_lvt devices in series showed the peak moving by 5 % and the peaking time by 20 % between 1/30 fC and 1/3 fC, against 3.6 % and 10 % even with an ideal level shift on every gate. The poly string is linear and its R times C_SH stays within about 20 % over the corners (res and cap move together, and the poly's temperature coefficient partly cancels them), so R_SH is now res_xhigh_po and IREF_FB sets R_FED only.

The stage with R_SH around a core of finite bandwidth has the transfer function (C_DIFF/C_SH) s tau_SH / (1 + s tau_SH + s^2 tau_SH tau_I), whose poles are real only for tau_I at most tau_SH/4. With real poles the shape factor is about 0.76 rather than 1/e, so C_DIFF/C_SH is 6 rather than 11 to centre the peak. Six units of C_DIFF over one of C_SH would need an R_SH of 12 MOhm, three times the poly area, so the ratio is built as 18 over 3.

With the gate biased, the input PMOS is already a common-gate stage over the header, so the plan's PMOS cascode on VCP is left out. Three PMOS in series above an output at the input's DC level (0.42 V to 0.58 V) do not fit under 1.14 V at every corner with a fixed VCP, because the cascode's V_SG moves by 0.3 V with process and temperature while VCP does not. In the first hand sizing the header and the cascode fell out of saturation at ff and 85 C and at fs, both at 1.14 V. Without the cascode every core device keeps at least 42 mV beyond its saturation voltage at the three sign-off corners and the eight crossings (ss and tt at -40 C, ff and tt at 85 C, sf and fs at 1.14 V, and the processes with the opposite passives).

## Open items

The layout, its sign-off figures and the study figures follow in the sections that the sign-off run fills.
