* dc state study, operating points started from each node held low and high, then released

* strip bias: ideal sinks, or sinks with a strip DAC's compliance where v(strip) is 1
* A strip DAC sinks its current only while its pin stays above VSS, and never from below it.
Vdd VDDA 0 {vdd}
Vss VSS 0 0
Vstrip strip 0 0
Icsa IREF_CSA 0 2u
Ish IREF_SH 0 0.5u
Ifb IREF_FB 0 1.5n
Bcsa IREF_CSA 0 i = 2u*v(strip)*(1 - exp(-max(v(IREF_CSA), 0)/43m))
Bsh IREF_SH 0 i = 0.5u*v(strip)*(1 - exp(-max(v(IREF_SH), 0)/43m))
Bfb IREF_FB 0 i = 1.5n*v(strip)*(1 - exp(-max(v(IREF_FB), 0)/43m))
Vcn VCN 0 0.77
Vcp VCP 0 0.1

* detector
Cdet IN 0 100f
Ileak 0 IN 100p

* discriminator input
Cac OUT din 50f
Cdin din 0 10f
Rbl din vbl 1g
Vbl vbl 0 0.65

Xdut IN OUT VDDA VSS IREF_CSA IREF_SH IREF_FB VCN VCP channel

* holds: node k is tied to v(levelk) through 10^(v(holdk) + v(release)) siemens
* Each hold is off at -30 (1e-30 S). A start takes its operating point with its holds at 1 S,
* then a transient lets the holds go, a decade each 6 us from 1 us to 97 us, and runs on to
* 3 ms, so that the channel leaves the held state as a circuit would. A chain of operating
* points fell back on gmin stepping there and could lose the held state. held_mv is how far a
* held node sat from its level at 1 S, which shows that the hold took, and drift_mv and
* drift_pct are how far the levels and the supply current moved over the last 1 ms.
Vrelease release 0 dc 0 pwl(0 0 1u 0 97u -16)
Vhold1 hold1 0 -30
Vhold2 hold2 0 -30
Vhold3 hold3 0 -30
Vhold4 hold4 0 -30
Vhold5 hold5 0 -30
Vhold6 hold6 0 -30
Vhold7 hold7 0 -30
Vhold8 hold8 0 -30
Vhold9 hold9 0 -30
Vlevel1 level1 0 0
Vlevel2 level2 0 0
Vlevel3 level3 0 0
Vlevel4 level4 0 0
Vlevel5 level5 0 0
Vlevel6 level6 0 0
Vlevel7 level7 0 0
Vlevel8 level8 0 0
Vlevel9 level9 0 0
Bhold1 xdut.csa_out 0 i = (v(xdut.csa_out) - v(level1))*pow(10, v(hold1) + v(release))
Bhold2 OUT 0 i = (v(OUT) - v(level2))*pow(10, v(hold2) + v(release))
Bhold3 xdut.rc 0 i = (v(xdut.rc) - v(level3))*pow(10, v(hold3) + v(release))
Bhold4 xdut.fbg 0 i = (v(xdut.fbg) - v(level4))*pow(10, v(hold4) + v(release))
Bhold5 xdut.vbp 0 i = (v(xdut.vbp) - v(level5))*pow(10, v(hold5) + v(release))
Bhold6 IREF_CSA 0 i = (v(IREF_CSA) - v(level6))*pow(10, v(hold6) + v(release))
Bhold7 IREF_SH 0 i = (v(IREF_SH) - v(level7))*pow(10, v(hold7) + v(release))
Bhold8 IREF_FB 0 i = (v(IREF_FB) - v(level8))*pow(10, v(hold8) + v(release))
Bhold9 IN 0 i = (v(IN) - v(level9))*pow(10, v(hold9) + v(release))

* Integrate by backward Euler with a tight reltol, as the start-up bench does, because larger
* Gear or trapezoidal steps can jump to a spurious solution of the poly strips' voltage
* coefficient
* Each tran keeps steps of at most 5 us up to 150 us, past the end of the release, then stops
* and resumes with nostepsizelimit set, so that steps can grow to tstop/50 (60 us). With 20 us
* or 50 us steps throughout (tran 5u 3m 0 20u, 0 50u), the planted vbp_latch at ss_cold_low
* left its ideal fbg_low start in another state, or in a spurious one with IN at 14 V.
* A resumed tran loses the later edges of a source once two of them lie closer than 5e-5 of the
* step cap (3 ns here), which is harmless because the release has no edge after 97 us.
* ngspice reports each pause as an interrupted simulation, at times under the message of an
* earlier failed solve, and warns that each later stop would set a breakpoint in the past,
* which only moves the pause to the first step after 150 us.
.option method=gear maxord=1 reltol=1e-4

.control
set num_threads=1
set nodes = ( csa_out out rc fbg vbp iref_csa iref_sh iref_fb in )
set probes = ( xdut.csa_out OUT xdut.rc xdut.fbg xdut.vbp IREF_CSA IREF_SH IREF_FB IN )
set models = ( ideal strip )
set sides = ( low high )

foreach model 1 2
  * choose the reference sinks
  if $model = 1
    alter icsa dc=2u
    alter ish dc=0.5u
    alter ifb dc=1.5n
    alter vstrip dc=0
  else
    alter icsa dc=0
    alter ish dc=0
    alter ifb dc=0
    alter vstrip dc=1
  end

  * start free, as a plain operating point
  op
  let supply_ua = -i(Vdd)*1e6
  let in_v = v(IN)
  let csa_out_v = v(xdut.csa_out)
  let out_v = v(OUT)
  let rc_v = v(xdut.rc)
  let fbg_v = v(xdut.fbg)
  let vbp_v = v(xdut.vbp)
  let iref_csa_v = v(IREF_CSA)
  let iref_sh_v = v(IREF_SH)
  let iref_fb_v = v(IREF_FB)
  echo supply_ua_$models[$model]_free = $&supply_ua
  echo in_v_$models[$model]_free = $&in_v
  echo csa_out_v_$models[$model]_free = $&csa_out_v
  echo out_v_$models[$model]_free = $&out_v
  echo rc_v_$models[$model]_free = $&rc_v
  echo fbg_v_$models[$model]_free = $&fbg_v
  echo vbp_v_$models[$model]_free = $&vbp_v
  echo iref_csa_v_$models[$model]_free = $&iref_csa_v
  echo iref_sh_v_$models[$model]_free = $&iref_sh_v
  echo iref_fb_v_$models[$model]_free = $&iref_fb_v
  let supply_level = v(VDDA)
  set high = "$&supply_level"

  * hold each node low, then high, alone
  foreach node 1 2 3 4 5 6 7 8 9
    foreach side 1 2
      if $side = 2
        alter vlevel$node dc=$high
      else
        alter vlevel$node dc=0
      end
      alter vhold$node dc=0
      stop when time > 150u
      tran 5u 3m
      delete all
      set nostepsizelimit
      resume
      unset nostepsizelimit
      let last = length(time) - 1
      let held_mv = abs(v($probes[$node])[0] - v(level$node)[0])*1e3
      let supply_ua = -i(Vdd)[last]*1e6
      let in_v = v(IN)[last]
      let csa_out_v = v(xdut.csa_out)[last]
      let out_v = v(OUT)[last]
      let rc_v = v(xdut.rc)[last]
      let fbg_v = v(xdut.fbg)[last]
      let vbp_v = v(xdut.vbp)[last]
      let iref_csa_v = v(IREF_CSA)[last]
      let iref_sh_v = v(IREF_SH)[last]
      let iref_fb_v = v(IREF_FB)[last]
      meas tran supply_early find i(Vdd) at=2m
      meas tran in_early find v(IN) at=2m
      meas tran csa_out_early find v(xdut.csa_out) at=2m
      meas tran out_early find v(OUT) at=2m
      meas tran rc_early find v(xdut.rc) at=2m
      meas tran fbg_early find v(xdut.fbg) at=2m
      meas tran vbp_early find v(xdut.vbp) at=2m
      meas tran iref_csa_early find v(IREF_CSA) at=2m
      meas tran iref_sh_early find v(IREF_SH) at=2m
      meas tran iref_fb_early find v(IREF_FB) at=2m
      let drift_pct = abs(-supply_early*1e6/supply_ua - 1)*100
      let drift_mv = 0
      let step_mv = abs(in_v - in_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      let step_mv = abs(csa_out_v - csa_out_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      let step_mv = abs(out_v - out_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      let step_mv = abs(rc_v - rc_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      let step_mv = abs(fbg_v - fbg_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      let step_mv = abs(vbp_v - vbp_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      let step_mv = abs(iref_csa_v - iref_csa_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      let step_mv = abs(iref_sh_v - iref_sh_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      let step_mv = abs(iref_fb_v - iref_fb_early)*1e3
      let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
      echo supply_ua_$models[$model]_$nodes[$node]_$sides[$side] = $&supply_ua
      echo in_v_$models[$model]_$nodes[$node]_$sides[$side] = $&in_v
      echo csa_out_v_$models[$model]_$nodes[$node]_$sides[$side] = $&csa_out_v
      echo out_v_$models[$model]_$nodes[$node]_$sides[$side] = $&out_v
      echo rc_v_$models[$model]_$nodes[$node]_$sides[$side] = $&rc_v
      echo fbg_v_$models[$model]_$nodes[$node]_$sides[$side] = $&fbg_v
      echo vbp_v_$models[$model]_$nodes[$node]_$sides[$side] = $&vbp_v
      echo iref_csa_v_$models[$model]_$nodes[$node]_$sides[$side] = $&iref_csa_v
      echo iref_sh_v_$models[$model]_$nodes[$node]_$sides[$side] = $&iref_sh_v
      echo iref_fb_v_$models[$model]_$nodes[$node]_$sides[$side] = $&iref_fb_v
      echo held_mv_$models[$model]_$nodes[$node]_$sides[$side] = $&held_mv
      echo drift_mv_$models[$model]_$nodes[$node]_$sides[$side] = $&drift_mv
      echo drift_pct_$models[$model]_$nodes[$node]_$sides[$side] = $&drift_pct
      alter vhold$node dc=-30
    end
  end

  * hold every node low, then every node high
  foreach side 1 2
    foreach node 1 2 3 4 5 6 7 8 9
      if $side = 2
        alter vlevel$node dc=$high
      else
        alter vlevel$node dc=0
      end
      alter vhold$node dc=0
    end
    stop when time > 150u
    tran 5u 3m
    delete all
    set nostepsizelimit
    resume
    unset nostepsizelimit
    let last = length(time) - 1
    let held_mv = 0
    foreach node 1 2 3 4 5 6 7 8 9
      let off = abs(v($probes[$node])[0] - v(level$node)[0])*1e3
      let held_mv = held_mv*(held_mv ge off) + off*(off gt held_mv)
    end
    let supply_ua = -i(Vdd)[last]*1e6
    let in_v = v(IN)[last]
    let csa_out_v = v(xdut.csa_out)[last]
    let out_v = v(OUT)[last]
    let rc_v = v(xdut.rc)[last]
    let fbg_v = v(xdut.fbg)[last]
    let vbp_v = v(xdut.vbp)[last]
    let iref_csa_v = v(IREF_CSA)[last]
    let iref_sh_v = v(IREF_SH)[last]
    let iref_fb_v = v(IREF_FB)[last]
    meas tran supply_early find i(Vdd) at=2m
    meas tran in_early find v(IN) at=2m
    meas tran csa_out_early find v(xdut.csa_out) at=2m
    meas tran out_early find v(OUT) at=2m
    meas tran rc_early find v(xdut.rc) at=2m
    meas tran fbg_early find v(xdut.fbg) at=2m
    meas tran vbp_early find v(xdut.vbp) at=2m
    meas tran iref_csa_early find v(IREF_CSA) at=2m
    meas tran iref_sh_early find v(IREF_SH) at=2m
    meas tran iref_fb_early find v(IREF_FB) at=2m
    let drift_pct = abs(-supply_early*1e6/supply_ua - 1)*100
    let drift_mv = 0
    let step_mv = abs(in_v - in_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    let step_mv = abs(csa_out_v - csa_out_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    let step_mv = abs(out_v - out_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    let step_mv = abs(rc_v - rc_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    let step_mv = abs(fbg_v - fbg_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    let step_mv = abs(vbp_v - vbp_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    let step_mv = abs(iref_csa_v - iref_csa_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    let step_mv = abs(iref_sh_v - iref_sh_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    let step_mv = abs(iref_fb_v - iref_fb_early)*1e3
    let drift_mv = drift_mv*(drift_mv ge step_mv) + step_mv*(step_mv gt drift_mv)
    echo supply_ua_$models[$model]_all_$sides[$side] = $&supply_ua
    echo in_v_$models[$model]_all_$sides[$side] = $&in_v
    echo csa_out_v_$models[$model]_all_$sides[$side] = $&csa_out_v
    echo out_v_$models[$model]_all_$sides[$side] = $&out_v
    echo rc_v_$models[$model]_all_$sides[$side] = $&rc_v
    echo fbg_v_$models[$model]_all_$sides[$side] = $&fbg_v
    echo vbp_v_$models[$model]_all_$sides[$side] = $&vbp_v
    echo iref_csa_v_$models[$model]_all_$sides[$side] = $&iref_csa_v
    echo iref_sh_v_$models[$model]_all_$sides[$side] = $&iref_sh_v
    echo iref_fb_v_$models[$model]_all_$sides[$side] = $&iref_fb_v
    echo held_mv_$models[$model]_all_$sides[$side] = $&held_mv
    echo drift_mv_$models[$model]_all_$sides[$side] = $&drift_mv
    echo drift_pct_$models[$model]_all_$sides[$side] = $&drift_pct
    foreach node 1 2 3 4 5 6 7 8 9
      alter vhold$node dc=-30
    end
  end
end
.endc
.end
