window shrink with the copy currents, and tap settling

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vtail tail 0 0.95
vpair pair 0 0.3

* REFERENCE
* 0.5 V through 1 kOhm, steps on at 10 ns for the settling run
vrefs vref_src 0 dc 0.5 pwl(0 0 10n 0 10.1n 0.5)
rref vref_src vref 1k

* COPY CURRENTS
* I_d/N of the vic into vl and out of vh, set by alter below
iinj 0 vl dc 0
idraw vh 0 dc 0

* KICKS
* 10 fC into vl at 2.0 us and into vh at 2.3 us, for the comparator designer
ikvl 0 vl dc 0 pulse(0 1u 2u 0.1n 0.1n 9.9n 1)
ikvh 0 vh dc 0 pulse(0 1u 2.3u 0.1n 0.1n 9.9n 1)

* DUT AND LOADS
xw vref vh vl vpre vss window_ref
* one comparator pair gate on each threshold tap, precharge switch on vpre
xgh pair vh tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xgl pair vl tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xpre ramp vss vpre vss sg13_lv_nmos w=0.3u l=0.5u ng=1
vramp ramp 0 0.375

.control
set num_threads=1
* STATIC WINDOW
* op results go through variables, since each op opens a new plot
op
let tmp = v(vh)
set vh0 = $&tmp
let tmp = v(vl)
set vl0 = $&tmp
let tmp = v(vpre)
set vp0 = $&tmp
let tmp = v(vref)/(-i(vrefs))
set rt = $&tmp
alter @iinj[dc] = 1e-7
alter @idraw[dc] = 1e-7
op
let tmp = v(vh)-v(vl)
set w1 = $&tmp
alter @iinj[dc] = 2e-7
alter @idraw[dc] = 2e-7
op
let tmp = v(vh)-v(vl)
set w2 = $&tmp
alter @iinj[dc] = 0
alter @idraw[dc] = 0

* SETTLING
* every tap within 0.2 mV, 0.1% of the window, after vref steps on at 10 ns
tran 5n 2.5u
let vh0 = $vh0
let vl0 = $vl0
let vp0 = $vp0
let w0 = vh0-vl0
let w2 = $w2
let r_t = $rt
let vh_v = vh0
let vl_v = vl0
let vpre_v = vp0
let window_mv = 1e3*w0
let shrink_mv_per_ua = 1e3*(w0-w2)/0.2
let expected_mv_per_ua = 0.24*r_t*1e-3
let r_total_kohm = r_t*1e-3
echo "vh_v = $&vh_v"
echo "vl_v = $&vl_v"
echo "vpre_v = $&vpre_v"
echo "window_mv = $&window_mv"
echo "shrink_mv_per_ua = $&shrink_mv_per_ua"
echo "expected_mv_per_ua = $&expected_mv_per_ua"
echo "r_total_kohm = $&r_total_kohm"
let lh = vh0-2e-4
let ll = vl0-2e-4
let lp = vp0-2e-4
meas tran th when v(vh)=$&lh cross=last
meas tran tl when v(vl)=$&ll cross=last
meas tran tp when v(vpre)=$&lp cross=last
let tmax = th
if tl > tmax
  let tmax = tl
end
if tp > tmax
  let tmax = tp
end
let t_settle_us = (tmax-10n)*1e6
echo "t_settle_us = $&t_settle_us"
meas tran vlk find v(vl) at=2.0101u
meas tran vlk50 find v(vl) at=2.06u
meas tran vhk find v(vh) at=2.3101u
meas tran vhk50 find v(vh) at=2.36u
let kick_vl_mv = 1e3*(vlk-vl0)
let kick_vl_50ns_mv = 1e3*(vlk50-vl0)
let kick_vh_mv = 1e3*(vhk-vh0)
let kick_vh_50ns_mv = 1e3*(vhk50-vh0)
echo "kick_vl_mv = $&kick_vl_mv"
echo "kick_vl_50ns_mv = $&kick_vl_50ns_mv"
echo "kick_vh_mv = $&kick_vh_mv"
echo "kick_vh_50ns_mv = $&kick_vh_50ns_mv"
.endc
.end
