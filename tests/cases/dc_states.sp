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
* Each hold is off at -30 (1e-30 S). A start engages its holds at 1 S and releases them in four
* steps of 1e-4 down to 1e-16 S, each operating point starting from the one before. held_mv is
* how far a held node sat from its level at 1 S, which shows that the hold took.
Vrelease release 0 0
Vhold1 hold1 0 -30
Vhold2 hold2 0 -30
Vhold3 hold3 0 -30
Vhold4 hold4 0 -30
Vhold5 hold5 0 -30
Vhold6 hold6 0 -30
Vhold7 hold7 0 -30
Vhold8 hold8 0 -30
Vlevel1 level1 0 0
Vlevel2 level2 0 0
Vlevel3 level3 0 0
Vlevel4 level4 0 0
Vlevel5 level5 0 0
Vlevel6 level6 0 0
Vlevel7 level7 0 0
Vlevel8 level8 0 0
Bhold1 xdut.csa_out 0 i = (v(xdut.csa_out) - v(level1))*pow(10, v(hold1) + v(release))
Bhold2 OUT 0 i = (v(OUT) - v(level2))*pow(10, v(hold2) + v(release))
Bhold3 xdut.rc 0 i = (v(xdut.rc) - v(level3))*pow(10, v(hold3) + v(release))
Bhold4 xdut.fbg 0 i = (v(xdut.fbg) - v(level4))*pow(10, v(hold4) + v(release))
Bhold5 xdut.vbp 0 i = (v(xdut.vbp) - v(level5))*pow(10, v(hold5) + v(release))
Bhold6 IREF_CSA 0 i = (v(IREF_CSA) - v(level6))*pow(10, v(hold6) + v(release))
Bhold7 IREF_SH 0 i = (v(IREF_SH) - v(level7))*pow(10, v(hold7) + v(release))
Bhold8 IREF_FB 0 i = (v(IREF_FB) - v(level8))*pow(10, v(hold8) + v(release))

.control
set num_threads=1
set nodes = ( csa_out out rc fbg vbp iref_csa iref_sh iref_fb )
set models = ( ideal strip )
set sides = ( low high )
set probes = ( xdut.csa_out OUT xdut.rc xdut.fbg xdut.vbp IREF_CSA IREF_SH IREF_FB )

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
  foreach node 1 2 3 4 5 6 7 8
    foreach side 1 2
      if $side = 2
        alter vlevel$node dc=$high
      else
        alter vlevel$node dc=0
      end
      alter vhold$node dc=0
      dc vrelease 0 -16 -4
      alter vhold$node dc=-30
      let last = length(v(IN)) - 1
      let held_mv = abs(v($probes[$node])[0] - v(level$node)[0])*1e3
      echo held_mv_$models[$model]_$nodes[$node]_$sides[$side] = $&held_mv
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
    end
  end

  * hold every node low, then every node high
  foreach side 1 2
    foreach node 1 2 3 4 5 6 7 8
      if $side = 2
        alter vlevel$node dc=$high
      else
        alter vlevel$node dc=0
      end
      alter vhold$node dc=0
    end
    dc vrelease 0 -16 -4
    foreach node 1 2 3 4 5 6 7 8
      alter vhold$node dc=-30
    end
    let last = length(v(IN)) - 1
    let held_mv = 0
    foreach node 1 2 3 4 5 6 7 8
      let off = abs(v($probes[$node])[0] - v(level$node)[0])*1e3
      let held_mv = held_mv*(held_mv ge off) + off*(off gt held_mv)
    end
    echo held_mv_$models[$model]_all_$sides[$side] = $&held_mv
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
  end
end
.endc
.end
