start-up of the converter and its bias from an enable edge
.include circuit/vic.spice
.param vcm=0.6 vd=0.5

* SUPPLY AND ENABLE
vvdd vdd 0 {vdd}
vens ens 0 pulse(0 {vdd} 0.2u 100p 100p 1 2)
ren ens en 1k

* INPUTS
vinps vinps 0 {vcm+vd/2}
rinp vinps vinp 10k
vinns vinns 0 {vcm-vd/2}
rinn vinns vinn 10k

* BIAS WITH ITS COMPARATOR LOADS
xbias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd 0 bias
xdhi ib_hi ib_hi vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdlo ib_lo ib_lo vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* CONVERTER WITH INTEGRATOR AND WINDOW LOADS
xvic vinp vinn en gp gn vl vh vcp vcn ib_n1 ib_n2 ib_p1 ib_p2 vdd 0 vic
xint gp gn vcps vdd 0 vcns ramp en vpre vdd 0 integrator
vramps ramps 0 0.375
rramp ramps ramp 1k
vrefs vrefs 0 0.5
rref vrefs vref 1k
xwindow vref vh vl vpre 0 window_ref

* T1 AND T2 SENSES
* 1:8 copies of T1 and T2 with their cascodes tell when each side starts to conduct
xs1 s1c gp vdd vdd sg13_lv_pmos w=6u l=1u ng=1
xs1c s1 vcp s1c vdd sg13_lv_pmos w=6u l=0.5u ng=1
vs1 s1 0 0.6
xs2 s2c gn 0 0 sg13_lv_nmos w=2u l=1u ng=1
xs2c s2 vcn s2c 0 sg13_lv_nmos w=2u l=0.5u ng=1
vs2 vdd s2 0

.control
set num_threads=1
save v(xvic.va) v(xvic.vb) i(vs1) i(vs2) v(en)
* worst over the inputs, kept in variables since each tran opens a new plot
set worst_settle = 0
set least_lead = 1e6
foreach vdv 0.05 0.5 0.9
  if $vdv = 0.05
    set input = "0p05"
  end
  if $vdv = 0.5
    set input = "0p5"
  end
  if $vdv = 0.9
    set input = "0p9"
  end
  alter vinps dc = 0.6 + $vdv/2
  alter vinns dc = 0.6 - $vdv/2
  tran 5n 15u
  let ve = 2*(v(xvic.va) - v(xvic.vb))
  let i1 = i(vs1)
  let i2 = i(vs2)
  let npts = length(ve)
  let vfin = ve[npts-1]
  let i1fin = i1[npts-1]
  let i2fin = i2[npts-1]
  * START OF EACH SIDE
  * the last time after en that a sense is below 10% of its rise from the off level, so
  * leakage before en and displacement spikes at the edge do not count as a start
  let k = 0
  let i1off = 0
  let i2off = 0
  while time[k] < 0.2u
    let i1off = i1[k]
    let i2off = i2[k]
    let k = k + 1
  end
  let i1th = i1off + 0.1*(i1fin - i1off)
  let i2th = i2off + 0.1*(i2fin - i2off)
  let k = 0
  let tset = 0
  let t1 = 0.2u
  let t2 = 0.2u
  while k < npts
    if abs(ve[k] - vfin) > 0.01*vfin
      let tset = time[k]
    end
    if time[k] > 0.2u and i1[k] < i1th
      let t1 = time[k]
    end
    if time[k] > 0.2u and i2[k] < i2th
      let t2 = time[k]
    end
    let k = k + 1
  end
  let tset_us = (tset - 0.2u)*1e6
  let t1_us = (t1 - 0.2u)*1e6
  let t2_us = (t2 - 0.2u)*1e6
  let lead_ns = (t2 - t1)*1e9
  let vfin_mv = vfin*1000
  echo "t_settle_{$input}_us = $&tset_us"
  echo "t_t1_{$input}_us = $&t1_us"
  echo "t_t2_{$input}_us = $&t2_us"
  echo "t2_after_t1_{$input}_ns = $&lead_ns"
  echo "v_final_{$input}_mv = $&vfin_mv"
  if tset_us > $worst_settle
    set worst_settle = $&tset_us
  end
  if lead_ns < $least_lead
    set least_lead = $&lead_ns
  end
end
echo "t_settle_us = $worst_settle"
echo "t2_after_t1_ns = $least_lead"
.endc
.end
