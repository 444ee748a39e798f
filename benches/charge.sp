* charge bench, 1/3 fC into IN with C_DET = 100 fF and 100 pA leakage

.param qin=333.33e-18 ileak=100e-12 full=0
.csparam full={full}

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
* the 990 ps top and two 10 ps edges carry exactly qin
Iq 0 IN pulse(0 {qin/1n} 20n 10p 10p 990p 1)

* discriminator input: 50 fF coupling capacitor into a 10 fF node, held at the
* 0.65 V baseline by a 1 GOhm restorer (60 us, far above the peaking time)
Cac OUT din 50f
Cdin din 0 10f
Rbl din vbl 1g
Vbl vbl 0 0.65

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

.control
set num_threads=1

* run the short window, or 20 us to see the tail return
* Steps grow to 2 ns, and the peak's time is read between them where the slope falls through zero.
if full > 0
  tran 0.2n 20u 0 2n
else
  tran 0.2n 600n 0 2n
end

* measure baseline, peak and supply power before the charge arrives
meas tran out_base avg v(OUT) from=10n to=19n
let vshaped = v(OUT) - out_base
meas tran out_peak max vshaped from=20n to=600n
meas tran out_peak_sample max_at vshaped from=20n to=600n
let slope = deriv(vshaped)
let slope_from = out_peak_sample - 3n
let slope_to = out_peak_sample + 3n
meas tran out_peak_at when slope=0 fall=1 from=$&slope_from to=$&slope_to
let supply_power = -v(VDDA)*i(Vdd)
meas tran quiet_power avg supply_power from=10n to=19n

let peak_mv = out_peak*1e3
let peaking_ns = (out_peak_at - 20.505n)*1e9
let power_uw = quiet_power*1e6
echo "peak_mv = $&peak_mv"
echo "peaking_ns = $&peaking_ns"
echo "power_uw = $&power_uw"
.endc
.end
