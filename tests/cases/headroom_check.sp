* headroom check, node voltages and threshold of two named transistors of the schematic

.param ileak=100e-12

* supply and strip references
Vdd VDDA 0 {vdd}
Vss VSS 0 0
Icsa IREF_CSA 0 2u
Ish IREF_SH 0 0.5u
Ifb IREF_FB 0 1.5n
Vcn VCN 0 0.77
Vcp VCP 0 0.1

* detector
Cdet IN 0 100f
Ileak 0 IN {ileak}

* discriminator input: 50 fF coupling capacitor into a 10 fF node, held at the
* 0.65 V baseline by a 1 GOhm restorer (60 us, far above the peaking time)
Cac OUT din 50f
Cdin din 0 10f
Rbl din vbl 1g
Vbl vbl 0 0.65

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

.control
set num_threads=1
op

* input device, drain voltage from its node
let n1c_v = v(xdut.n1c)
let mn1_vdsat = @m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "n1c_v = $&n1c_v"
echo "mn1_vdsat = $&mn1_vdsat"

* header mirror diode, in strong inversion
let mp6_vgs = v(VDDA) - v(IREF_CSA)
let mp6_vth = abs(@m.xdut.xmp6_0.msky130_fd_pr__pfet_01v8_lvt[vth])
let mp6_vdsat = abs(@m.xdut.xmp6_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "mp6_vgs = $&mp6_vgs"
echo "mp6_vth = $&mp6_vth"
echo "mp6_vdsat = $&mp6_vdsat"
.endc
.end
