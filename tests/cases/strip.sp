* strip study, resistance and noise of one R_SH strip, substitute and PDK model

* one strip of each kind with 0.1 V across it
Vsub r_sub 0 0.1
Xsub r_sub 0 0 xhigh_po_noisy w=0.35 l=35
Vpdk r_pdk 0 0.1
Xpdk r_pdk 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=35

* a substitute strip fed by a test current for its noise
Itest 0 noisy dc 0 ac 1
Xnoisy noisy 0 0 xhigh_po_noisy w=0.35 l=35

.control
set num_threads=1
op
let sub_ohm = 0.1/(-i(Vsub))
let pdk_ohm = 0.1/(-i(Vpdk))
echo "sub_ohm = $&sub_ohm"
echo "pdk_ohm = $&pdk_ohm"

* read the noise density well below the strip's own pole
noise v(noisy) Itest lin 1 1k 1k
setplot noise1
let noise_v2 = onoise_spectrum^2
echo "noise_v2 = $&noise_v2"
.endc
.end
