* noise bench, ENC at C_DET = 100 fF over the simulated 1/3 fC gain

.param qin=333.33e-18 ileak=100e-12 full=0
.csparam full={full}
.csparam electrons={qin/1.602177e-19}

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
* The leakage comes from a reverse-biased junction, so that it carries its 2qI shot noise.
* Its saturation current holds at every temperature, and ngspice's gmin adds under 1 pA.
Vdet det 0 {vdd}
Dleak IN det leakage
.model leakage d is={ileak} xti=0 eg=0
* the 990 ps top and two 10 ps edges carry exactly qin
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

* take the charge gain from the pulse, in steps of up to 2 ns
tran 0.2n 600n 0 2n
meas tran out_base avg v(OUT) from=10n to=19n
let vshaped = v(OUT) - out_base
meas tran out_peak max vshaped from=20n to=600n
let volts_per_electron = out_peak/electrons
set gain = "$&volts_per_electron"

* integrate the output noise, 20 points a decade or 50 in the long form
if full > 0
  noise v(OUT) Iq dec 50 10 10G
else
  noise v(OUT) Iq dec 20 100 1G
end
setplot noise2
let out_rms = onoise_total

let enc_e = out_rms/$gain
echo "enc_e = $&enc_e"
.endc
.end
