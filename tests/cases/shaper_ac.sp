* shaper ac study, transfer from csa_out to OUT and the shaper core at its operating point

.param qin=333.33e-18 ileak=100e-12

* supply and strip references
Vdd VDDA 0 {vdd}
Vss VSS 0 0
Icsa IREF_CSA 0 2u
Ish IREF_SH 0 0.5u
Ifb IREF_FB 0 1.5n
Vcn VCN 0 0.77
Vcp VCP 0 0.1

* detector and charge
Cdet IN 0 100f
Ileak 0 IN {ileak}
Iq 0 IN pulse(0 {qin/1n} 20n 10p 10p 990p 1) ac 1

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

* sum the input devices' g_m
let gm_us = (@m.xdut.xmn1s0.msky130_fd_pr__nfet_01v8_lvt[gm]
+ + @m.xdut.xmn1s1.msky130_fd_pr__nfet_01v8_lvt[gm])*1e6
echo "gm_us = $&gm_us"

* sum the gate capacitance on x
* cgg leaves out the overlap, so cgso and cgdo are added.
let cin_ff = (@m.xdut.xmn1s0.msky130_fd_pr__nfet_01v8_lvt[cgg]
+ + @m.xdut.xmn1s0.msky130_fd_pr__nfet_01v8_lvt[cgso]
+ + @m.xdut.xmn1s0.msky130_fd_pr__nfet_01v8_lvt[cgdo]
+ + @m.xdut.xmn1s1.msky130_fd_pr__nfet_01v8_lvt[cgg]
+ + @m.xdut.xmn1s1.msky130_fd_pr__nfet_01v8_lvt[cgso]
+ + @m.xdut.xmn1s1.msky130_fd_pr__nfet_01v8_lvt[cgdo])*1e15
echo "cin_ff = $&cin_ff"

* sum the drain capacitance on OUT
* cdd leaves out the junction and the overlap, so capbd and cgdo are added.
let cout_ff = (@m.xdut.xmn2s0.msky130_fd_pr__nfet_01v8_lvt[cdd]
+ + @m.xdut.xmn2s0.msky130_fd_pr__nfet_01v8_lvt[capbd]
+ + @m.xdut.xmn2s0.msky130_fd_pr__nfet_01v8_lvt[cgdo]
+ + @m.xdut.xmn2s1.msky130_fd_pr__nfet_01v8_lvt[cdd]
+ + @m.xdut.xmn2s1.msky130_fd_pr__nfet_01v8_lvt[capbd]
+ + @m.xdut.xmn2s1.msky130_fd_pr__nfet_01v8_lvt[cgdo]
+ + @m.xdut.xmp4s0.msky130_fd_pr__pfet_01v8_lvt[cdd]
+ + @m.xdut.xmp4s0.msky130_fd_pr__pfet_01v8_lvt[capbd]
+ + @m.xdut.xmp4s0.msky130_fd_pr__pfet_01v8_lvt[cgdo]
+ + @m.xdut.xmp4s1.msky130_fd_pr__pfet_01v8_lvt[cdd]
+ + @m.xdut.xmp4s1.msky130_fd_pr__pfet_01v8_lvt[capbd]
+ + @m.xdut.xmp4s1.msky130_fd_pr__pfet_01v8_lvt[cgdo])*1e15
echo "cout_ff = $&cout_ff"

* write the shaper's own transfer over both poles
ac dec 20 10k 10meg
let shaper = v(OUT)/v(xdut.csa_out)
wrdata transfer.txt shaper
.endc
.end
