* headroom study, saturation margin of every transistor at the operating point

.param ileak=100e-12

* supply and strip references
Vdd VDDA 0 {vdd}
Vss VSS 0 0
Icsa IREF_CSA 0 2u
Ish IREF_SH 0 0.5u
Ifb VDDA IREF_FB 1.5n
Vcn VCN 0 0.77
Vcp VCP 0 0.1

* detector and discriminator load
Cdet IN 0 100f
Ileak 0 IN {ileak}
Cout OUT 0 50f

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

.control
set num_threads=1
op

* print |V_DS| - V_DSAT of each transistor
* transistor probes
.endc
.end
