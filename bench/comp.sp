comp: comparator delay, tail room and wake-up, with the latch and cascode-gate loads

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vhi=0.475 vlo=0.275
.param slow=0.2e6 fast=3.6e6
.param trise=50n tfall=270n

* SHARED SOURCES
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
ren ens en 1k
vpd pd 0 0.45
vps ps 0 {vdd-0.2}
vnd nd 0 0.45
vns ns 0 0.2

* ONE CHANNEL SLICE PER SLOPE
.subckt slice ramp vh vl outh outl pwrh pwrl g3c g3d g4c g4d fout vcps vcns en vddh vddl vdd pd ps nd ns slope=0.2e6
* ramp from a source through 100 Ohm into 5 pF
vramp rs 0 pwl(0 {vhi-20m} {trise} {vhi-20m} {trise+30m/slope} {vhi+10m} 250n {vhi+10m} {tfall} {vlo+20m} {tfall+30m/slope} {vlo-10m})
rramp rs ramp 100
xcramp ramp 0 cap_cmim w=57u l=57u
* taps of the string, 25 kOhm with the decoupling of window_ref, 8 pF on vh and 4 pF on vl
vvh vhs 0 {vhi}
rvh vhs vh 25k
xcvh vh 0 cap_cmim w=72.9u l=72.9u
vvl vls 0 {vlo}
rvl vls vl 25k
xcvl vl 0 cap_cmim w=51.6u l=51.6u
* bias lines of the cascode-gate drivers
vvcps vcpss 0 {vdd-0.55}
rvcps vcpss vcps 20k
vvcns vcnss 0 0.5
rvcns vcnss vcns 20k
* comparators on their own supplies, diode current from the bias block
xhi ramp vh outh pwrh ibh vddh 0 comp
iibh ibh 0 4u
xlo vl ramp outl pwrl ibl vddl 0 comp
iibl ibl 0 4u
xlatch outh outl en g3c g3d g4c g4d pwrh pwrl fout vcps vcns vdd 0 latch
* cascode loads of the integrator
xt3c pd g3c ps vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt3d pd g3d ps vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt4c nd g4c ns 0 sg13_lv_nmos w=16u l=0.5u ng=4
xt4d nd g4d ns 0 sg13_lv_nmos w=16u l=0.5u ng=4
* synchroniser flip-flop and its route
xff q qn 0 fout vdd vdd 0 sg13g2_dfrbp_1
xcfout fout 0 cparasitic c=30f
.ends slice

vddhs vddhs 0 {vdd}
vddls vddls 0 {vdd}
vddhf vddhf 0 {vdd}
vddlf vddlf 0 {vdd}
xs rs_ vhs_ vls_ ohs ols phs pls g3cs g3ds g4cs g4ds fouts vcpss_ vcnss_ en vddhs vddls vdd pd ps nd ns slice slope={slow}
xf rf_ vhf_ vlf_ ohf olf phf plf g3cf g3df g4cf g4df foutf vcpsf_ vcnsf_ en vddhf vddlf vdd pd ps nd ns slice slope={fast}

.control
set num_threads=1
save v(rs_) v(vhs_) v(vls_) v(ohs) v(ols) v(phs) v(pls) v(g3cs) v(vcpss_) v(xs.xhi.td) v(xs.xhi.cs) v(xs.xlo.td) v(xs.xlo.cs) i(vddhs) i(vddls)
save @n.xs.xhi.xtail.nsg13_lv_pmos[ids] @n.xs.xlo.xtail.nsg13_lv_pmos[ids]
save v(rf_) v(vhf_) v(vlf_) v(ohf) v(olf) v(g3cf) v(vcpsf_) v(vdd)
tran 0.2n 450n

* Every figure below is built from measurements taken once in this run, so a failed
* meas leaves its vector undefined and the expression that uses it is an ngspice error.

* CROSSINGS OF THE NOMINAL THRESHOLDS
* Kickback moves the taps by a few mV; it counts as part of the delay.
meas tran xhs when v(rs_)=0.475 rise=1 td=25n
meas tran xls when v(rs_)=0.275 fall=1 td=255n
meas tran xhf when v(rf_)=0.475 rise=1 td=25n
meas tran xlf when v(rf_)=0.275 fall=1 td=255n
let mid = 0.5*v(vdd)
meas tran ohs when v(ohs)=mid fall=1 td=25n
meas tran ols when v(ols)=mid fall=1 td=255n
meas tran ohf when v(ohf)=mid fall=1 td=25n
meas tran olf when v(olf)=mid fall=1 td=255n
let d_hs = (ohs - xhs)*1e9
let d_ls = (ols - xls)*1e9
let d_hf = (ohf - xhf)*1e9
let d_lf = (olf - xlf)*1e9

* LOOP DELAY TO G3C AT MID-SWING
let g3s = v(g3cs) - 0.5*(v(vcpss_) + v(vdd))
let g3f = v(g3cf) - 0.5*(v(vcpsf_) + v(vdd))
meas tran ghf when g3f=0 rise=1 td=25n
meas tran glf when g3f=0 fall=1 td=255n
meas tran ghs when g3s=0 rise=1 td=25n
meas tran gls when g3s=0 fall=1 td=255n
let loop_hi = (ghf - xhf)*1e9
let loop_lo = (glf - xlf)*1e9
let loop_hs = (ghs - xhs)*1e9
let loop_ls = (gls - xls)*1e9
let spread_hi = loop_hs - loop_hi
let spread_lo = loop_ls - loop_lo

* TAP KICK AT THE CROSSING, SLOW RAMP
meas tran vhk find v(vhs_) at=xhs
meas tran vlk find v(vls_) at=xls
let kick_hi = (vhk - 0.475)*1e3
let kick_lo = (vlk - 0.275)*1e3

* TAIL ROOM WHEN OUT SWITCHES, SLOW RAMP
let vdhi = v(vdd) - v(xs.xhi.td)
let vdlo = v(vdd) - v(xs.xlo.td)
meas tran tvh find vdhi at=ohs
meas tran tvl find vdlo at=ols

* PAIR CURRENT FROM THE TAIL DEVICE, CELL CURRENT LESS THE DIODE
let ith = @n.xs.xhi.xtail.nsg13_lv_pmos[ids]
let itl = @n.xs.xlo.xtail.nsg13_lv_pmos[ids]
let ih = -i(vddhs)
meas tran ihfin find ith at=45n
meas tran ilfin find itl at=245n
meas tran icell find ih at=45n
let ipair = ihfin*1e6
let icomp = (icell - 4u)*1e6

* WAKE-UP, LAST EXIT OF THE TAIL CURRENT FROM 5 PERCENT OF FINAL
meas tran pwh when v(phs)=mid rise=1 td=15n
meas tran pwl when v(pls)=mid rise=1 td=25n
let ihw = ith*(time lt 45n) + ihfin*(time ge 45n)
let ilw = itl*(time lt 245n)*(time gt 100n) + ilfin*((time ge 245n) + (time le 100n))
let eh = abs(ihw - ihfin) - 0.05*abs(ihfin)
let el = abs(ilw - ilfin) - 0.05*abs(ilfin)
meas tran weh when eh=0 fall=last
meas tran wel when el=0 fall=last
let wake_hi = (weh - pwh)*1e9
let wake_lo = (wel - pwl)*1e9
let wake = wake_hi
if wake_lo > wake_hi
  let wake = wake_lo
end

echo "tail_vds_hi_v = $&tvh"
echo "tail_vds_lo_v = $&tvl"
echo "i_pair_ua = $&ipair"
echo "i_comp_ua = $&icomp"
echo "delay_hi_slow_ns = $&d_hs"
echo "delay_hi_fast_ns = $&d_hf"
echo "delay_lo_slow_ns = $&d_ls"
echo "delay_lo_fast_ns = $&d_lf"
echo "wake_hi_ns = $&wake_hi"
echo "wake_lo_ns = $&wake_lo"
echo "wake_ns = $&wake"
echo "loop_delay_hi_ns = $&loop_hi"
echo "loop_delay_lo_ns = $&loop_lo"
echo "loop_delay_hi_slow_ns = $&loop_hs"
echo "loop_delay_lo_slow_ns = $&loop_ls"
echo "loop_spread_hi_ns = $&spread_hi"
echo "loop_spread_lo_ns = $&spread_lo"
echo "kick_hi_mv = $&kick_hi"
echo "kick_lo_mv = $&kick_lo"
.endc
.end
