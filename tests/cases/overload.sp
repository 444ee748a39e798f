* overload study, peak of a charge qin 20 us after a charge qbig

.param qbig=100e-15 qin=333.33e-18 ileak=100e-12

* supply and strip references
Vdd VDDA 0 {vdd}
Vss VSS 0 0
Icsa IREF_CSA 0 2u
Ish IREF_SH 0 0.5u
Ifb IREF_FB 0 1.5n
Vcn VCN 0 0.77
Vcp VCP 0 0.1

* detector and both charges
Cdet IN 0 100f
Ileak 0 IN {ileak}
Ibig 0 IN pulse(0 {qbig/1n} 20n 10p 10p 990p 1)
Iq 0 IN pulse(0 {qin/1n} 20.02u 10p 10p 990p 1)

* discriminator input: 50 fF coupling capacitor into a 10 fF node, held at the
* 0.65 V baseline by a 1 GOhm restorer (60 us, far above the peaking time)
Cac OUT din 50f
Cdin din 0 10f
Rbl din vbl 1g
Vbl vbl 0 0.65

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

.control
set num_threads=1

* hold the step to 2 ns, so that the 9 ns residual window holds samples and the late pulse
* reads as the pulse deck reads it
tran 0.2n 20.62u 0 2n

* measure against the quiet baseline before the overload
meas tran out_base avg v(OUT) from=10n to=19n
let vshaped = v(OUT) - out_base
meas tran first_peak max vshaped from=20n to=20u
meas tran residual avg vshaped from=20.01u to=20.019u
meas tran second_peak max vshaped from=20.02u to=20.62u
meas tran second_sample max_at vshaped from=20.02u to=20.62u
let slope = deriv(vshaped)
let slope_from = second_sample - 3n
let slope_to = second_sample + 3n
meas tran second_at when slope=0 fall=1 from=$&slope_from to=$&slope_to

* count peaking time from the middle of the second pulse
let first_peak_mv = first_peak*1e3
let residual_mv = residual*1e3
let second_peak_mv = second_peak*1e3
let second_peaking_ns = (second_at - 20.020505u)*1e9
echo "first_peak_mv = $&first_peak_mv"
echo "residual_mv = $&residual_mv"
echo "second_peak_mv = $&second_peak_mv"
echo "second_peaking_ns = $&second_peaking_ns"
.endc
.end
