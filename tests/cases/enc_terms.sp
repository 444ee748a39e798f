* enc terms study, the enc deck with every noise generator's integrated share written to enc_terms.raw

.param qin=333.33e-18 ileak=100e-12
.csparam electrons={qin/1.602177e-19}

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
Vdet det 0 {vdd}
Dleak IN det leakage
.model leakage d is={ileak} xti=0 eg=0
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

* measure the peak over the quiet baseline in steps of up to 2 ns, and read its time
* between the steps where the slope falls through zero
tran 0.2n 600n 0 2n
meas tran out_base avg v(OUT) from=10n to=19n
let vshaped = v(OUT) - out_base
meas tran out_peak max vshaped from=20n to=600n
meas tran out_peak_sample max_at vshaped from=20n to=600n
let slope = deriv(vshaped)
let slope_from = out_peak_sample - 3n
let slope_to = out_peak_sample + 3n
meas tran out_peak_at when slope=0 fall=1 from=$&slope_from to=$&slope_to
let volts_per_electron = out_peak/electrons
set gain = "$&volts_per_electron"

let peak_mv = out_peak*1e3
let peaking_ns = (out_peak_at - 20.505n)*1e9
echo "peak_mv = $&peak_mv"
echo "peaking_ns = $&peaking_ns"

* integrate the output noise over the same band as the noise bench, and keep every generator's share
noise v(OUT) Iq dec 20 100 1G 1
setplot noise2
let enc_e = onoise_total/$gain
echo "enc_e = $&enc_e"
echo "volts_per_electron = $gain"
set filetype=binary
write enc_terms.raw
.endc
.end
