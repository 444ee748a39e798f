* reverse leakage study, csa output level and shaper peak with current drawn out of IN

.param qin=333.33e-18 ileak=-10e-12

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

* draw each magnitude out of IN in turn, and suffix each figure with its magnitude
foreach leakage 10000f 12500f 15000f 17500f 20000f 25000f 30000f 100000f
  alterparam ileak=-$leakage
  reset

  * take the levels the leakage leaves before the charge
  op
  let csa_v = v(xdut.csa_out)
  let in_v = v(IN)
  echo "csa_v_$leakage = $&csa_v"
  echo "in_v_$leakage = $&in_v"

  * measure the peak over the quiet baseline in steps of up to 2 ns
  tran 0.2n 600n 0 2n
  meas tran out_base avg v(OUT) from=10n to=19n
  let vshaped = v(OUT) - out_base
  meas tran out_peak max vshaped from=20n to=600n
  meas tran out_peak_sample max_at vshaped from=20n to=600n
  let slope = deriv(vshaped)
  let slope_from = out_peak_sample - 3n
  let slope_to = out_peak_sample + 3n
  meas tran out_peak_at when slope=0 fall=1 from=$&slope_from to=$&slope_to
  let peak_mv = out_peak*1e3
  let peaking_ns = (out_peak_at - 20.505n)*1e9
  echo "peak_mv_$leakage = $&peak_mv"
  echo "peaking_ns_$leakage = $&peaking_ns"
end
.endc
.end
