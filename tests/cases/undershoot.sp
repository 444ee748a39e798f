* undershoot study, lowest excursion below baseline within 20 us of a charge qin, at 100 pA and with no leakage

.param qin=333.33e-18 ileak=100e-12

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

* run 100 pA, then no leakage, and suffix each figure with its leakage
foreach leakage 100p 0
  alterparam ileak=$leakage
  reset

  * read the peak in steps of up to 2 ns, as the charge bench does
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
  set low_from = "$&out_peak_at"

  * follow the tail for 20 us in steps of up to 5 ns, and read its lowest point
  * A longer step leaves the 9 ns baseline window without samples.
  tran 0.2n 20u 0 5n
  meas tran out_base avg v(OUT) from=10n to=19n
  let vshaped = v(OUT) - out_base
  meas tran out_low min vshaped from=$low_from to=20u
  meas tran out_low_sample min_at vshaped from=$low_from to=20u
  let slope = deriv(vshaped)
  let slope_from = out_low_sample - 6n
  let slope_to = out_low_sample + 6n
  meas tran out_low_at when slope=0 rise=1 from=$&slope_from to=$&slope_to
  let low_mv = out_low*1e3
  let low_us = out_low_at*1e6
  echo "low_mv_$leakage = $&low_mv"
  echo "low_us_$leakage = $&low_us"

  * write the shaped waveform for a second reading
  wrdata shaped_{$leakage}.txt vshaped
end
.endc
.end
