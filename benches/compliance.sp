* reference compliance bench, each reference pin's distance from the rail its strip sink stands on

* strip bias, every reference sunk from the channel
Vdd VDDA 0 {vdd}
Vss VSS 0 0
Icsa IREF_CSA 0 2u
Ish IREF_SH 0 0.5u
Ifb IREF_FB 0 1.5n
Vcn VCN 0 0.77
Vcp VCP 0 0.1

* detector
Cdet IN 0 100f
Ileak 0 IN 100p

* discriminator input: 50 fF coupling capacitor into a 10 fF node, held at the
* 0.65 V baseline by a 1 GOhm restorer
Cac OUT din 50f
Cdin din 0 10f
Rbl din vbl 1g
Vbl vbl 0 0.65

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

.control
set num_threads=1

* read each sunk pin against VSS
op
let iref_csa_v = v(IREF_CSA) - v(VSS)
let iref_sh_v = v(IREF_SH) - v(VSS)
let iref_fb_v = v(IREF_FB) - v(VSS)
echo "iref_csa_v = $&iref_csa_v"
echo "iref_sh_v = $&iref_sh_v"
echo "iref_fb_v = $&iref_fb_v"
.endc
.end
