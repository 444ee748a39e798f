* start-up bench, supply, references and cascode voltages ramped from zero

.param ileak=0 ramp=100n delay=0 ramped=1
.csparam ramped={ramped}

* supply from zero
Vdd VDDA 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vss VSS 0 0

* strip references, arriving a delay after the supply
* A strip DAC sinks its current only while its pin stays above VSS: the sink fades below
* about 0.1 V, as a mirror output in triode, and never draws from below VSS.
Vrefs refs 0 dc 1 pwl(0 0 {delay+1n} 0 {delay+ramp} 1)
Bcsa IREF_CSA 0 i = 2u*v(refs)*(1 - exp(-max(v(IREF_CSA), 0)/43m))
Bsh IREF_SH 0 i = 0.5u*v(refs)*(1 - exp(-max(v(IREF_SH), 0)/43m))
Bfb IREF_FB 0 i = 1.5n*v(refs)*(1 - exp(-max(v(IREF_FB), 0)/43m))
Cline_csa IREF_CSA 0 1p
Cline_sh IREF_SH 0 1p
Cline_fb IREF_FB 0 1p
Bcn vcn_dac 0 v = 0.77*v(refs)
Bcp vcp_dac 0 v = 0.1*v(refs)
Rcn vcn_dac VCN 20k
Rcp vcp_dac VCP 20k

* detector, leakage with the references
Cdet IN 0 100f
Bleak 0 IN i = {ileak}*v(refs)

* discriminator input: 50 fF coupling capacitor into a 10 fF node, held at the
* 0.65 V baseline by a 1 GOhm restorer (60 us, far above the peaking time)
Cac OUT din 50f
Cdin din 0 10f
Rbl din vbl 1g
Vbl vbl 0 0.65

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

* Integrate by backward Euler with a tight reltol. Trapezoidal and second-order Gear steps of
* 0.25 us to 5 us jumped, at some corners, from the falling csa_out to a spurious solution of
* the poly strips' voltage coefficient, thousands of volts on x and xd, where the short R_I strip
* turns negative. Backward Euler damps that, and the tight reltol lets the steps grow to 5 us
* once the channel is quiet.
.option method=gear maxord=1 reltol=1e-4

.control
set num_threads=1

* take the settled levels from the operating point at full supply
op
let supply_ua = -i(Vdd)*1e6
let in_v = v(IN)
let csa_v = v(xdut.csa_out)
let out_v = v(OUT)
echo "supply_ua = $&supply_ua"
set supply_op = "$&supply_ua"
set in_op = "$&in_v"
set csa_op = "$&csa_v"
set out_op = "$&out_v"

* ramp each case from zero and judge it 5 ms after its sources have arrived, unless only the
* operating point is asked for
if ramped > 0
  set cases = ( ramp100n ramp10u ramp1m late )
  set ramps = ( 100n 10u 1m 10u )
  set delays = ( 0 0 0 10u )
  foreach index 1 2 3 4
    alterparam ramp=$ramps[$index]
    alterparam delay=$delays[$index]
    reset
    let judged = $delays[$index] + $ramps[$index] + 5m
    tran 5u $&judged
    let arrived = $delays[$index] + $ramps[$index]

    * deviations from the operating point at the judging time
    let supply = -i(Vdd)*1e6
    let last = length(time) - 1
    let supply_pct = (supply[last]/$supply_op - 1)*100
    let in_mv = (v(IN)[last] - $in_op)*1e3
    let csa_mv = (v(xdut.csa_out)[last] - $csa_op)*1e3
    let out_mv = (v(OUT)[last] - $out_op)*1e3
    echo supply_pct_$cases[$index] = $&supply_pct
    echo in_mv_$cases[$index] = $&in_mv
    echo csa_mv_$cases[$index] = $&csa_mv
    echo out_mv_$cases[$index] = $&out_mv

    * settling: the last time after arrival that any of the four lies outside its band
    * The bands are 1 % of the supply current and 5 mV on each level.
    let outside = (abs(supply/$supply_op - 1) gt 0.01) + (abs(v(IN) - $in_op) gt 5m)
    let outside = outside + (abs(v(xdut.csa_out) - $csa_op) gt 5m) + (abs(v(OUT) - $out_op) gt 5m)
    let last_out = vecmax(time*(outside gt 0))
    let settle_us = (last_out - arrived)*1e6
    if settle_us < 0
      let settle_us = 0
    end
    echo settle_us_$cases[$index] = $&settle_us
  end
end
.endc
.end
