* core bench, input level, gain and unity-gain frequency of the CSA core with its feedback in place

.param ileak=100e-12

* strip bias, every reference drawn from VDDA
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
Iac 0 IN dc 0 ac 1
Cout OUT 0 50f

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

.control
set num_threads=1

* read the input level
op
let input_dc_mv = v(IN)*1e3
echo "input_dc_mv = $&input_dc_mv"

* sweep 200 points a decade, where the crossing lies within 0.003 % of a sweep with 2000
* The gain falls at 20 dB a decade up to about 2 MHz, flattens near 10 MHz and falls again, so
* at tt it crosses 1 at 566 MHz, seven times the 78 MHz gain-bandwidth of the first slope.
ac dec 200 1 10G
let core_gain = abs(v(xdut.csa_out)/v(IN))
meas ac kv find core_gain at=10
meas ac gbw_hz when core_gain=1 fall=1
let gbw_mhz = gbw_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
