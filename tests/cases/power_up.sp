* power-up study, supply, references and cascode voltages ramped from zero in 1 us

.param qin=333.33e-18 ileak=100e-12 ramp=1u tpulse=5.5m
.csparam tpulse={tpulse}

* supply, references and cascode voltages, all ramped together
Vdd VDDA 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vss VSS 0 0
Icsa IREF_CSA 0 dc 2u pwl(0 0 {ramp} 2u)
Ish IREF_SH 0 dc 0.5u pwl(0 0 {ramp} 0.5u)
Ifb IREF_FB 0 dc 1.5n pwl(0 0 {ramp} 1.5n)
Vcn VCN 0 dc 0.77 pwl(0 0 {ramp} 0.77)
Vcp VCP 0 dc 0.1 pwl(0 0 {ramp} 0.1)

* reference lines as in the supply bench
Cline_csa IREF_CSA 0 1p
Cline_sh IREF_SH 0 1p
Cline_fb IREF_FB 0 1p

* detector and a charge after settling
Cdet IN 0 100f
Ileak 0 IN dc {ileak} pwl(0 0 {ramp} {ileak})
Iq 0 IN pulse(0 {qin/1n} {tpulse} 10p 10p 990p 1)

* discriminator input: 50 fF coupling capacitor into a 10 fF node, held at the
* 0.65 V baseline by a 1 GOhm restorer (60 us, far above the peaking time)
Cac OUT din 50f
Cdin din 0 10f
Rbl din vbl 1g
Vbl vbl 0 0.65

* Edges every 4 ns over the 620 ns around the charge hold the time step there to at most
* 1.6 ns, near the 2 ns of the charge bench, while the settling keeps its steps of up to 1 us.
* Each edge cuts the next step to a tenth of the gap, so the steps run 0.4, 0.8, 1.6 and 1.2 ns.
* A stop and resume, which would let the quiet stretch take longer steps, loses the charge's
* 10 ps edges, since a resumed tran drops edges closer than 5e-5 of its step cap (50 ps).
Vstep step 0 pulse(0 1 {tpulse-20n} 4n 4n 4n 16n 39)
Rstep step 0 1k

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

* Trapezoidal steps of 1 us ring in the capacitor currents, by about 90 nA in the supply
* current, so the second-order Gear method is used instead
.option method=gear

.control
set num_threads=1

* take the final levels from the operating point at full supply
op
let supply_ua = -i(Vdd)*1e6
let out_v = v(OUT)
let csa_v = v(xdut.csa_out)
echo "supply_ua = $&supply_ua"
echo "out_v = $&out_v"
echo "csa_v = $&csa_v"

* ramp up from zero and watch the settling
let tstop = tpulse + 600n
tran 1u $&tstop
wrdata supply.txt -i(Vdd)
wrdata out.txt v(OUT)
wrdata csa.txt v(xdut.csa_out)
wrdata fb.txt v(IREF_FB)

* take the highest level of csa_out before the charge
meas tran csa_top max v(xdut.csa_out) from=0 to=$&tpulse
let csa_high_v = csa_top
echo "csa_high_v = $&csa_high_v"

* read the charge as the charge bench does, from a baseline just before it
let base_from = tpulse - 10n
let base_to = tpulse - 1n
let peak_to = tpulse + 580n
meas tran out_base avg v(OUT) from=$&base_from to=$&base_to
let vshaped = v(OUT) - out_base
meas tran out_peak max vshaped from=$&tpulse to=$&peak_to
meas tran out_peak_sample max_at vshaped from=$&tpulse to=$&peak_to
let slope = deriv(vshaped)
* $& passes six digits, 10 ns at 5.5 ms, so the slope is searched 20 ns either side
let slope_from = out_peak_sample - 20n
let slope_to = out_peak_sample + 20n
meas tran out_peak_at when slope=0 fall=1 from=$&slope_from to=$&slope_to
let peak_mv = out_peak*1e3
* meas keeps 7 digits of the time it returns, so at 5.5 ms the peaking time comes to the
* nearest 1 ns
let peaking_ns = (out_peak_at - tpulse - 0.505n)*1e9
echo "peak_mv = $&peak_mv"
echo "peaking_ns = $&peaking_ns"
.endc
.end
