latch_delay: the latch alone from set and reset edges to its cascode gates

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* SET AND RESET
* 100 ps edges as from the comparator's output inverter. A reset at 5 ns sets the charging
* state, the set at 40 ns and the reset at 80 ns are measured.
vsb sb 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd})
vrb rb 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 80n {vdd} 80.1n 0 85n 0 85.1n {vdd})

* DRIVER RAILS
* Fixed levels per corner (tt, ss_cold, ff_hot, told apart by vdd) through 1 kOhm, in place of
* the bias block, with its own 2 pF decouplers. The levels are the bias schematic's operating
* point. Its rails measured 0.7 to 0.9 kOhm at 100 MHz, the decouplers alone, and 5 to 15 kOhm
* near its 1.5 MHz loop, so the resistor sets only the recovery between edges.
.param vcps_level = {vdd < 1.14 ? 0.468 : (vdd > 1.26 ? 0.639 : 0.563)}
.param vcns_level = {vdd < 1.14 ? 0.479 : (vdd > 1.26 ? 0.396 : 0.423)}
vcpss vcpss 0 {vcps_level}
rcps vcpss vcps 1k
vcnss vcnss 0 {vcns_level}
rcns vcnss vcns 1k
xrpdec vcps vdd cap_cmim w=36u l=36u
xrndec vcns vss cap_cmim w=36u l=36u

* LATCH
xlatch sb rb en g3c g3d g4c g4d pwr_hi pwr_lo fout vcps vcns vdd vss latch

* LOADS
* cascodes of the integrator, drains and sources held where they sit in the channel
vpd pd 0 0.45
vps ps 0 {vdd-0.2}
vnd nd 0 0.45
vns ns 0 0.2
xt3c pd g3c ps vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt3d pd g3d ps vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt4c nd g4c ns vss sg13_lv_nmos w=16u l=0.5u ng=4
xt4d nd g4d ns vss sg13_lv_nmos w=16u l=0.5u ng=4
xcfout fout vss cparasitic c=30f

.control
set num_threads=1
save v(sb) v(rb) v(g3c) v(g3d) v(g4c) v(g4d) v(vcps) v(vcns) v(fout) v(vdd)
tran 5p 120n
let mid = 0.5*v(vdd)

* EDGES
meas tran tset when v(sb)=mid fall=1 td=30n
meas tran treset when v(rb)=mid fall=1 td=70n

* LEVELS BEFORE EACH EDGE
meas tran g3c_on find v(g3c) at=39n
meas tran g3c_off find v(g3c) at=79n
meas tran g3d_off find v(g3d) at=39n
meas tran g3d_on find v(g3d) at=79n
meas tran g4c_off find v(g4c) at=39n
meas tran g4c_on find v(g4c) at=79n
meas tran g4d_on find v(g4d) at=39n
meas tran g4d_off find v(g4d) at=79n
meas tran g3c_end find v(g3c) at=119n
meas tran g3d_end find v(g3d) at=119n
meas tran g4c_end find v(g4c) at=119n
meas tran g4d_end find v(g4d) at=119n

* WITHIN 10 PERCENT OF THE FINAL SWING
* On the set g3c and g4d turn off and g3d and g4c on, on the reset the other way round.
let e3c_set = v(g3c) - (g3c_on + 0.9*(g3c_off - g3c_on))
let e3d_set = v(g3d) - (g3d_off + 0.9*(g3d_on - g3d_off))
let e4c_set = v(g4c) - (g4c_off + 0.9*(g4c_on - g4c_off))
let e4d_set = v(g4d) - (g4d_on + 0.9*(g4d_off - g4d_on))
let e3c_reset = v(g3c) - (g3c_off + 0.9*(g3c_end - g3c_off))
let e3d_reset = v(g3d) - (g3d_on + 0.9*(g3d_end - g3d_on))
let e4c_reset = v(g4c) - (g4c_on + 0.9*(g4c_end - g4c_on))
let e4d_reset = v(g4d) - (g4d_off + 0.9*(g4d_end - g4d_off))
meas tran t3c_set when e3c_set=0 rise=1 td=39n
meas tran t3d_set when e3d_set=0 fall=1 td=39n
meas tran t4c_set when e4c_set=0 rise=1 td=39n
meas tran t4d_set when e4d_set=0 fall=1 td=39n
meas tran t3c_reset when e3c_reset=0 fall=1 td=79n
meas tran t3d_reset when e3d_reset=0 rise=1 td=79n
meas tran t4c_reset when e4c_reset=0 fall=1 td=79n
meas tran t4d_reset when e4d_reset=0 rise=1 td=79n

* DELAYS
let g3c_delay_ns = (t3c_set - tset)*1e9
let g4c_delay_ns = (t4c_reset - treset)*1e9
let delay_ns = max(g3c_delay_ns, g4c_delay_ns)
let g3d_delay_ns = (t3d_reset - treset)*1e9
let g4d_delay_ns = (t4d_set - tset)*1e9
let g3c_on_delay_ns = (t3c_reset - treset)*1e9
let g3d_on_delay_ns = (t3d_set - tset)*1e9
let g4c_on_delay_ns = (t4c_set - tset)*1e9
let g4d_on_delay_ns = (t4d_reset - treset)*1e9

* RAILS UNDER THE EDGES
meas tran vcps_still find v(vcps) at=39n
meas tran vcns_still find v(vcns) at=39n
meas tran vcps_top max v(vcps) from=40n to=60n
meas tran vcns_low min v(vcns) from=40n to=60n
let vcps_step_mv = (vcps_top - vcps_still)*1e3
let vcns_step_mv = (vcns_still - vcns_low)*1e3

echo "delay_ns = $&delay_ns"
echo "g3c_delay_ns = $&g3c_delay_ns"
echo "g4c_delay_ns = $&g4c_delay_ns"
echo "g3d_delay_ns = $&g3d_delay_ns"
echo "g4d_delay_ns = $&g4d_delay_ns"
echo "g3c_on_delay_ns = $&g3c_on_delay_ns"
echo "g3d_on_delay_ns = $&g3d_on_delay_ns"
echo "g4c_on_delay_ns = $&g4c_on_delay_ns"
echo "g4d_on_delay_ns = $&g4d_on_delay_ns"
echo "vcps_step_mv = $&vcps_step_mv"
echo "vcns_step_mv = $&vcns_step_mv"
.endc
.end
