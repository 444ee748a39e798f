* supply bench, shaper excursion for a 10 mV, 1 ns step on VDDA

.param qin=333.33e-18 dstep=0 full=0
.csparam full={full}
.csparam electrons={qin/1.602177e-19}

* strip bias through its lines: 1 pF on each reference, 20 kOhm behind each cascode voltage
Vdd VDDA 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd+dstep})
Vss VSS 0 0
Icsa IREF_CSA 0 2u
Ish IREF_SH 0 0.5u
Ifb IREF_FB 0 1.5n
Cline_csa IREF_CSA 0 1p
Cline_sh IREF_SH 0 1p
Cline_fb IREF_FB 0 1p
Vcn vcn_dac 0 0.77
Vcp vcp_dac 0 0.1
Rcn vcn_dac VCN 20k
Rcp vcp_dac VCP 20k

* detector
Cdet IN 0 100f
Ileak 0 IN 100p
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

* take the charge gain from the pulse, in steps of up to 2 ns
tran 0.2n 600n 0 2n
meas tran out_base avg v(OUT) from=10n to=19n
let vshaped = v(OUT) - out_base
meas tran out_peak max vshaped from=20n to=600n
let volts_per_electron = out_peak/electrons
set gain = "$&volts_per_electron"

* step VDDA with no charge, watch 3 us or 20 us in the long form, in steps of up to 5 ns
alterparam qin=0
alterparam dstep=0.01
reset
if full > 0
  tran 0.5n 21u 0 5n
else
  tran 0.5n 4u 0 5n
end
meas tran step_base avg v(OUT) from=0.9u to=0.999u
let vstep = abs(v(OUT) - step_base)
meas tran step_max max vstep from=1u

let excursion_e = step_max/$gain
echo "excursion_e = $&excursion_e"
.endc
.end
