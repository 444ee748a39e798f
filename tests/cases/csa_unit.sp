* csa units, operating point of one input and one cascode unit of the channel, and the
* node voltages of the other unit devices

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

* input unit, gate on IN and source and body on VSS
let mn1_gm = @m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let mn1_gds = @m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt[gds]
let mn1_id = @m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt[id]
let mn1_vgs = @m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let mn1_vds = @m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let mn1_vbs = @m.xdut.xmn1_0.msky130_fd_pr__nfet_01v8_lvt[vbs]
let mn1_vg = v(IN) - v(VSS)
let mn1_vd = v(xdut.n1c) - v(VSS)
echo "mn1_gm = $&mn1_gm"
echo "mn1_gds = $&mn1_gds"
echo "mn1_id = $&mn1_id"
echo "mn1_vgs = $&mn1_vgs"
echo "mn1_vds = $&mn1_vds"
echo "mn1_vbs = $&mn1_vbs"
echo "mn1_vg = $&mn1_vg"
echo "mn1_vd = $&mn1_vd"

* cascode unit, source on n1c and body on VSS
let mn2_gm = @m.xdut.xmn2_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let mn2_gds = @m.xdut.xmn2_0.msky130_fd_pr__nfet_01v8_lvt[gds]
let mn2_vgs = @m.xdut.xmn2_0.msky130_fd_pr__nfet_01v8_lvt[vgs]
let mn2_vds = @m.xdut.xmn2_0.msky130_fd_pr__nfet_01v8_lvt[vds]
let mn2_vbs = @m.xdut.xmn2_0.msky130_fd_pr__nfet_01v8_lvt[vbs]
echo "mn2_gm = $&mn2_gm"
echo "mn2_gds = $&mn2_gds"
echo "mn2_vgs = $&mn2_vgs"
echo "mn2_vds = $&mn2_vds"
echo "mn2_vbs = $&mn2_vbs"
let mn2_vg = v(VCN) - v(VSS)
let mn2_vd = v(xdut.csa_out) - v(VSS)
let mn2_vs = v(xdut.n1c) - v(VSS)
echo "mn2_vg = $&mn2_vg"
echo "mn2_vd = $&mn2_vd"
echo "mn2_vs = $&mn2_vs"

* terminal nodes of the pmos cascode, the pmos header and the bias units
let unit_vdd = v(VDDA) - v(VSS)
let unit_vbp = v(xdut.vbp) - v(VSS)
let unit_vxc = v(xdut.vxc) - v(VSS)
let unit_hgc = v(xdut.hgc) - v(VSS)
let unit_nbias = v(xdut.nbias) - v(VSS)
echo "unit_vdd = $&unit_vdd"
echo "unit_vbp = $&unit_vbp"
echo "unit_vxc = $&unit_vxc"
echo "unit_hgc = $&unit_hgc"
echo "unit_nbias = $&unit_nbias"
.endc
.end
