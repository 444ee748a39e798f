* vss step study, shaper excursion for a 10 mV, 1 ns step on VSS, in input electrons

.param qin=333.33e-18 vstep=0
.csparam electrons={qin/1.602177e-19}

* supply and strip references, with only VSS stepped
Vdd VDDA 0 {vdd}
Vss VSS 0 pwl(0 0 1u 0 1.001u {vstep})
Icsa IREF_CSA 0 2u
Ish IREF_SH 0 0.5u
Ifb IREF_FB 0 1.5n
Vcn VCN 0 0.77
Vcp VCP 0 0.1

* detector and charge, on ground
Cdet IN 0 100f
Ileak 0 IN 100p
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

* take the charge gain from a 1/3 fC pulse, in steps of up to 2 ns
tran 0.2n 600n 0 2n
meas tran out_base avg v(OUT) from=10n to=19n
let vshaped = v(OUT) - out_base
meas tran out_peak max vshaped from=20n to=600n
let volts_per_electron = out_peak/electrons
set gain = "$&volts_per_electron"
let gain_mv = out_peak*1e3
echo "gain_mv = $&gain_mv"

* step VSS by 10 mV with no charge, in steps of up to 5 ns
alterparam qin=0
alterparam vstep=0.01
reset
tran 0.2n 4u 0 5n

* measure both senses over 3 us
meas tran step_base avg v(OUT) from=0.9u to=0.999u
let vstep_out = v(OUT) - step_base
meas tran step_high max vstep_out from=1u to=4u
meas tran step_low min vstep_out from=1u to=4u
let rise_e = step_high/$gain
let fall_e = step_low/$gain
echo "rise_e = $&rise_e"
echo "fall_e = $&fall_e"
.endc
.end
