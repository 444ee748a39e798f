* core bench, input level, gain and unity-gain frequency of the CSA core with its feedback in place

.param ileak=100e-12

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
Ileak 0 IN {ileak}
Iac 0 IN dc 0 ac 1

* discriminator input: 50 fF coupling capacitor into a 10 fF node, held at the
* 0.65 V baseline by a 1 GOhm restorer (60 us, far above the peaking time)
Cac OUT din 50f
Cdin din 0 10f
Rbl din vbl 1g
Vbl vbl 0 0.65

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

.control
set num_threads=1

* read the input level
op
let input_dc_mv = v(IN)*1e3
echo "input_dc_mv = $&input_dc_mv"

* sweep 200 points a decade, where the crossing lies within 0.003 % of a sweep with 2000
ac dec 200 1 10G
let core_gain = abs(v(xdut.csa_out)/v(IN))
meas ac kv find core_gain at=10

* take GBW as K_v times the -3 dB corner of the first slope
* From a few MHz up the shaper input stops being a virtual ground, so the gain flattens and
* crosses 1 far above K_v f_-3dB (2710 MHz against 75 MHz at tt). That crossing is printed apart.
let corner_gain = kv/sqrt(2)
meas ac corner_hz when core_gain=$&corner_gain fall=1
meas ac unity_hz when core_gain=1 fall=1
let gbw_mhz = kv*corner_hz/1e6
let unity_mhz = unity_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "unity_mhz = $&unity_mhz"
.endc
.end
