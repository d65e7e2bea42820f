T4 against T2 over a static cascode-gate level shared by T2C and T4C

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpre vpre 0 0.45
vcn vcn 0 0.45
.param itop={vdd > 1.3 ? 22u : vdd < 1.1 ? 18u : 20u}
.csparam itop={vdd > 1.3 ? 22u : vdd < 1.1 ? 18u : 20u}

* LONG CASCODE VARIANT
* the down side of the integrator with T4C and T4D at 32u/1u, for the comparison only
.subckt down_long gn g4c g4d ramp vdd vss
xt4 n4 gn vss vss sg13_lv_nmos w=16u l=1u ng=4
xt4c ramp g4c n4 vss sg13_lv_nmos w=32u l=1u ng=4
xt4d vdd g4d n4 vss sg13_lv_nmos w=32u l=1u ng=4
.ends down_long

* ONE CURRENT
* T2 with T2C held at vb by a bounded servo, and T4 discharging into VL and VH
.subckt level_case vcn en vpre vdd vss params: id=1u vd=0.05
xt2c vb vcn x2 vss sg13_lv_nmos w=16u l=0.5u ng=4
xt2 x2 gn vss vss sg13_lv_nmos w=16u l=1u ng=4
iid vdd vb {id}
vvbt vbt vss {0.6-vd/4}
bgn gn vss v={vdd/2+vdd/2*tanh(300*(v(vb)-v(vbt)))}
xdnl vdd gn vdd vdd vcn vss rdnl en vpre vdd vss integrator
vdnl rdnl vss 0.275
xdnh vdd gn vdd vdd vcn vss rdnh en vpre vdd vss integrator
vdnh rdnh vss 0.475
xt2cl vbl vcn x2l vss sg13_lv_nmos w=32u l=1u ng=4
xt2l x2l gnl vss vss sg13_lv_nmos w=16u l=1u ng=4
iidl vdd vbl {id}
bgnl gnl vss v={vdd/2+vdd/2*tanh(300*(v(vbl)-v(vbt)))}
xlngl gnl vcn vss rlngl vdd vss down_long
vlngl rlngl vss 0.275
xlngh gnl vcn vss rlngh vdd vss down_long
vlngh rlngh vss 0.475
.ends level_case

xlow vcn en vpre vdd vss level_case id=1u vd=0.05
xmid vcn en vpre vdd vss level_case id=10u vd=0.5
xtop vcn en vpre vdd vss level_case id={itop} vd=0.9

.control
set num_threads=1
dc vcn 0.2 0.6 0.01
* ratio errors of T4 against T2 in percent
let e1l = 100*(-i(v.xlow.vdnl)/1u-1)
let e1h = 100*(-i(v.xlow.vdnh)/1u-1)
let e2l = 100*(-i(v.xmid.vdnl)/10u-1)
let e2h = 100*(-i(v.xmid.vdnh)/10u-1)
let e3l = 100*(-i(v.xtop.vdnl)/itop-1)
let e3h = 100*(-i(v.xtop.vdnh)/itop-1)
let worst = max(max(max(abs(e1l), abs(e1h)), max(abs(e2l), abs(e2h))), max(abs(e3l), abs(e3h)))
let f1l = 100*(-i(v.xlow.vlngl)/1u-1)
let f1h = 100*(-i(v.xlow.vlngh)/1u-1)
let f2l = 100*(-i(v.xmid.vlngl)/10u-1)
let f2h = 100*(-i(v.xmid.vlngh)/10u-1)
let f3l = 100*(-i(v.xtop.vlngl)/itop-1)
let f3h = 100*(-i(v.xtop.vlngh)/itop-1)
let worst_long = max(max(max(abs(f1l), abs(f1h)), max(abs(f2l), abs(f2h))), max(abs(f3l), abs(f3h)))
* best level for the worst error, and the best the low current alone can reach
let best_worst_pct = vecmin(worst)
let best_worst_long_pct = vecmin(worst_long)
let best_low_vl_pct = vecmax(e1l)
let best_low_vl_long_pct = vecmax(f1l)
let k = 0
let best_level_v = 0
let best_level_long_v = 0
while k < length(worst)
  if worst[k] = best_worst_pct
    let best_level_v = v(vcn)[k]
  end
  if worst_long[k] = best_worst_long_pct
    let best_level_long_v = v(vcn)[k]
  end
  let k = k + 1
end
echo "best_worst_pct = $&best_worst_pct"
echo "best_level_v = $&best_level_v"
echo "best_low_vl_pct = $&best_low_vl_pct"
echo "best_worst_long_pct = $&best_worst_long_pct"
echo "best_level_long_v = $&best_level_long_v"
echo "best_low_vl_long_pct = $&best_low_vl_long_pct"
.endc
.end
