comp: window comparators with the bias block, the string taps, the latch and the cascode loads

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vhi=0.475 vlo=0.275
.param slow=0.2e6 fast=3.6e6
.param trun=1.5u

* SHARED SOURCES
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
ren ens en 1k
vref vref 0 0.5
vpd pd 0 0.45
vps ps 0 {vdd-0.2}
vnd nd 0 0.45
vns ns 0 0.2

* ONE CHANNEL SLICE PER SLOPE
* The ramp waits below VH until the bias has settled, crosses VH, drops to just above VL,
* crosses VL, rises to just below VH and crosses it again, each crossing at the slope.
.subckt slice ramp vh vl sb rb pwrh pwrl g3c g3d g4c g4d fout vcps vcns en vref vddh vddl vdd pd ps nd ns slope=0.2e6
vramp rs 0 pwl(0 {vhi-30m} {trun} {vhi-30m} {trun+40m/slope} {vhi+10m}
+ {trun+40m/slope+10n} {vhi+10m} {trun+40m/slope+60n} {vlo+30m} {trun+80m/slope+60n} {vlo-10m}
+ {trun+80m/slope+70n} {vlo-10m} {trun+80m/slope+120n} {vhi-30m} {trun+120m/slope+120n} {vhi+10m})
rramp rs ramp 100
* the mid-code array as ramp load, so the residual below uses the channel's C
xcramp ramp 0 0 0 0 vdd vdd 0 trim_array
xbias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd 0 bias
xwindow vref vh vl vpre 0 window_ref
xhigh ramp vh sb pwrh ib_hi vddh 0 comp
xlow vl ramp rb pwrl ib_lo vddl 0 comp
xlatch sb rb en g3c g3d g4c g4d pwrh pwrl fout vcps vcns vdd 0 latch
* cascodes of the integrator as load
xt3c pd g3c ps vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt3d pd g3d ps vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt4c nd g4c ns 0 sg13_lv_nmos w=16u l=0.5u ng=4
xt4d nd g4d ns 0 sg13_lv_nmos w=16u l=0.5u ng=4
* counting flip-flop and its route
xff q qn 0 fout vdd vdd 0 sg13g2_dfrbp_1
xcfout fout 0 cparasitic c=30f
.ends slice

vddhs vddhs 0 {vdd}
vddls vddls 0 {vdd}
vddhf vddhf 0 {vdd}
vddlf vddlf 0 {vdd}
xs rampf_s vhs vls sbs rbs phs pls g3cs g3ds g4cs g4ds fouts vcpss vcnss en vref vddhs vddls vdd pd ps nd ns slice slope={slow}
xf rampf_f vhf vlf sbf rbf phf plf g3cf g3df g4cf g4df foutf vcpsf vcnsf en vref vddhf vddlf vdd pd ps nd ns slice slope={fast}

.control
set num_threads=1
save v(vdd) v(rampf_s) v(vhs) v(vls) v(sbs) v(rbs) v(phs) v(pls) v(g3cs) v(g4cs) v(vcpss) v(vcnss) v(xs.xlatch.q)
save v(rampf_f) v(vhf) v(vlf) v(sbf) v(rbf) v(phf) v(plf) v(g3cf) v(g4cf) v(vcpsf) v(vcnsf) v(xf.xlatch.q)
save v(xs.xhigh.td1) v(xs.xlow.td1) v(xs.xlow.ready) v(xs.xhigh.ready) v(xf.xlow.ready) v(xf.xhigh.ready)
save v(xs.xhigh.d1) v(xs.xhigh.d2) v(xs.xlow.d1) v(xs.xlow.d2)
save i(vddhs) i(vddls) i(vddhf) i(vddlf) i(vref) i(v.xs.vramp)
tran 0.5n 2.9u

* Every figure below comes from measurements taken once in this run, so a failed
* meas leaves its vector undefined and the expression that uses it is an ngspice error.
let mid = 0.5*v(vdd)

* THRESHOLDS
* The tap voltages set by the string before the ramp moves, comp_hi powered and settled
meas tran vths find v(vhs) at=1.49u
meas tran vtls find v(vls) at=1.49u
meas tran vthf find v(vhf) at=1.49u
meas tran vtlf find v(vlf) at=1.49u
let rhs = v(rampf_s) - vths
let rls = v(rampf_s) - vtls
let rhf = v(rampf_f) - vthf
let rlf = v(rampf_f) - vtlf

* CROSSINGS
meas tran xh1s when rhs=0 rise=1
meas tran xls when rls=0 fall=1
meas tran xh2s when rhs=0 rise=2
meas tran xh1f when rhf=0 rise=1
meas tran xlf when rlf=0 fall=1
meas tran xh2f when rhf=0 rise=2

* COMPARATOR OUTPUTS
meas tran sb1s when v(sbs)=mid fall=1 td=1.5u
meas tran rbs_ when v(rbs)=mid fall=1 td=1.5u
meas tran sb2s when v(sbs)=mid fall=2 td=1.5u
meas tran sb1f when v(sbf)=mid fall=1 td=1.5u
meas tran rbf_ when v(rbf)=mid fall=1 td=1.5u
meas tran sb2f when v(sbf)=mid fall=2 td=1.5u

* CASCODE GATES AT MID-LEVEL
* g3c turns off towards vdd from vcps, g4c turns off towards vss from vcns
let g3s = v(g3cs) - 0.5*(v(vcpss) + v(vdd))
let g3f = v(g3cf) - 0.5*(v(vcpsf) + v(vdd))
let g4s = v(g4cs) - 0.5*v(vcnss)
let g4f = v(g4cf) - 0.5*v(vcnsf)
meas tran gh1s when g3s=0 rise=1 td=1.5u
meas tran gh2s when g3s=0 rise=2 td=1.5u
meas tran gls when g4s=0 fall=1 td=1.5u
meas tran gh1f when g3f=0 rise=1 td=1.5u
meas tran gh2f when g3f=0 rise=2 td=1.5u
meas tran glf when g4f=0 fall=1 td=1.5u

let comp_hi_slow = (sb2s - xh2s)*1e9
let comp_lo_slow = (rbs_ - xls)*1e9
let comp_hi_fast = (sb2f - xh2f)*1e9
let comp_lo_fast = (rbf_ - xlf)*1e9
let loop_hi_slow = (gh2s - xh2s)*1e9
let loop_lo_slow = (gls - xls)*1e9
let loop_hi_fast = (gh2f - xh2f)*1e9
let loop_lo_fast = (glf - xlf)*1e9
let loop_first_slow = (gh1s - xh1s)*1e9
let loop_first_fast = (gh1f - xh1f)*1e9

* TIME AND VOLTAGE PARTS
* A delay t0 adds s t0 to the overshoot and a trip beyond the tap adds v0 at every slope,
* so the two slopes give both; the window compensation can cancel t0 only.
* slopes of 0.2 and 3.6 mV/ns
let k = 1/0.2 - 1/3.6
let v0_hi = (loop_hi_slow - loop_hi_fast)/k
let t0_hi = loop_hi_fast - v0_hi/3.6
let v0_lo = (loop_lo_slow - loop_lo_fast)/k
let t0_lo = loop_lo_fast - v0_lo/3.6

* OFFSET ON THE SLOW RAMP
meas tran vsb find v(rampf_s) at=sb2s
meas tran vrb find v(rampf_s) at=rbs_
let offset_hi = (vsb - vths)*1e3
let offset_lo = (vrb - vtls)*1e3
let window_error = offset_hi - offset_lo

* RESIDUAL AFTER THE WINDOW COMPENSATION
* t_c = 0.12 R_T C / N, with R_T from the current of the two slices' strings on vref and
* C from the charging current of the slow ramp on its first rising segment
meas tran istring avg i(vref) from=1.2u to=1.4u
meas tran iramp avg i(v.xs.vramp) from=1.51u to=1.6u
let r_total = -2*0.5/istring
* copy ratio N of the window compensation in vic_core
let ncopy = 21
let c_ramp = -iramp/0.2e6
let t_comp = 0.12*r_total*c_ramp/ncopy*1e9
let residual_hi = t0_hi - t_comp
let residual_lo = t0_lo - t_comp
let residual = abs(residual_hi)
if abs(residual_lo) > residual
  let residual = abs(residual_lo)
end
let r_total_kohm = r_total*1e-3
let c_ramp_pf = c_ramp*1e12

* START-UP
* The first flip of the latch must follow the first crossing of VH
meas tran q1s when v(xs.xlatch.q)=mid rise=1
meas tran q1f when v(xf.xlatch.q)=mid rise=1
let start_margin_slow = (q1s - xh1s)*1e9
let start_margin_fast = (q1f - xh1f)*1e9
let start_margin = start_margin_slow
if start_margin_fast < start_margin_slow
  let start_margin = start_margin_fast
end
meas tran rdy0 when v(xs.xhigh.ready)=mid rise=1
* state while en is low: q low (charging), pwr_hi high, sb inactive
meas tran qlow find v(xs.xlatch.q) at=15n
meas tran phlow find v(phs) at=15n
meas tran sblow find v(sbs) at=15n
let t_ready_us = (rdy0 - 20n)*1e6

* TAIL ROOM WHEN THE OUTPUT SWITCHES, SLOW RAMP
let vdhi = v(vdd) - v(xs.xhigh.td1)
let vdlo = v(vdd) - v(xs.xlow.td1)
meas tran tvh find vdhi at=sb2s
meas tran tvl find vdlo at=rbs_

* PAIR AND CELL CURRENT, SETTLED AND POWERED, JUST BEFORE THE CROSSINGS
* The extracted comparator has no device names, so the pair current is read as the sum of
* the two load voltages, which is the tail current times the rppd load.
let ith = v(xs.xhigh.d1) + v(xs.xhigh.d2)
let itl = v(xs.xlow.d1) + v(xs.xlow.d2)
let tph = xh2s - 20n
let tpl = xls - 20n
meas tran ihfin find ith at=tph
meas tran ilfin find itl at=tpl
meas tran icellh find i(vddhs) at=tph
meas tran icelll find i(vddls) at=tpl
let vload_hi = ihfin
let vload_lo = ilfin
let icomp_hi = -icellh*1e6
let icomp_lo = -icelll*1e6

* WAKE-UP
* From pwr at mid-swing to ready and to the last exit of the tail current from 5 percent of
* its value 40 ns after pwr, while the slow ramp still stands near the other threshold
meas tran pwl1 when v(pls)=mid rise=1
meas tran rdl when v(xs.xlow.ready)=mid rise=1
meas tran pwh2 when v(phs)=mid rise=1
meas tran rdh when v(xs.xhigh.ready)=mid rise=2
let twl = pwl1 + 40n
let twh = pwh2 + 40n
meas tran ilw find itl at=twl
meas tran ihw find ith at=twh
let inl = (time gt pwl1)*(time lt twl)
let inh = (time gt pwh2)*(time lt twh)
let el = inl*abs(itl - ilw) - 0.05*abs(ilw)
let eh = inh*abs(ith - ihw) - 0.05*abs(ihw)
meas tran sel when el=0 fall=last
meas tran seh when eh=0 fall=last
let wake_lo = (sel - pwl1)*1e9
if (rdl - pwl1)*1e9 > wake_lo
  let wake_lo = (rdl - pwl1)*1e9
end
let wake_hi = (seh - pwh2)*1e9
if (rdh - pwh2)*1e9 > wake_hi
  let wake_hi = (rdh - pwh2)*1e9
end
let wake = wake_hi
if wake_lo > wake_hi
  let wake = wake_lo
end

echo "tail_vds_hi_v = $&tvh"
echo "tail_vds_lo_v = $&tvl"
echo "v_load_hi_v = $&vload_hi"
echo "v_load_lo_v = $&vload_lo"
echo "i_comp_hi_ua = $&icomp_hi"
echo "i_comp_lo_ua = $&icomp_lo"
echo "comp_delay_hi_slow_ns = $&comp_hi_slow"
echo "comp_delay_hi_fast_ns = $&comp_hi_fast"
echo "comp_delay_lo_slow_ns = $&comp_lo_slow"
echo "comp_delay_lo_fast_ns = $&comp_lo_fast"
echo "loop_delay_hi_slow_ns = $&loop_hi_slow"
echo "loop_delay_hi_fast_ns = $&loop_hi_fast"
echo "loop_delay_lo_slow_ns = $&loop_lo_slow"
echo "loop_delay_lo_fast_ns = $&loop_lo_fast"
echo "loop_delay_first_slow_ns = $&loop_first_slow"
echo "loop_delay_first_fast_ns = $&loop_first_fast"
echo "loop_t0_hi_ns = $&t0_hi"
echo "loop_v0_hi_mv = $&v0_hi"
echo "loop_t0_lo_ns = $&t0_lo"
echo "loop_v0_lo_mv = $&v0_lo"
echo "r_total_kohm = $&r_total_kohm"
echo "c_ramp_pf = $&c_ramp_pf"
echo "t_comp_ns = $&t_comp"
echo "residual_hi_ns = $&residual_hi"
echo "residual_lo_ns = $&residual_lo"
echo "loop_residual_ns = $&residual"
echo "wake_hi_ns = $&wake_hi"
echo "wake_lo_ns = $&wake_lo"
echo "wake_ns = $&wake"
echo "start_margin_ns = $&start_margin"
echo "t_ready_us = $&t_ready_us"
echo "q_en_low_v = $&qlow"
echo "pwr_hi_en_low_v = $&phlow"
echo "sb_en_low_v = $&sblow"
echo "offset_mv = $&offset_hi"
echo "offset_lo_mv = $&offset_lo"
echo "window_error_mv = $&window_error"
.endc
.end
