comp_wake: one comparator alone, from pwr to a settled tail and ready

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BIAS
* 8 uA into an NMOS diode and its copy sinks ib, as xohi does in the bias block
iref vdd nb 8u
xref nb nb vss vss sg13_lv_nmos w=22.4u l=2u ng=8
xsink ib nb vss vss sg13_lv_nmos w=22.4u l=2u ng=8

* INPUTS AT VH
* inp 5 mV below inn, the inactive side as the high comparator wakes below VH
vinp inp 0 0.470
vinn inn 0 0.475

* POWER STEP
* 100 ps edge through about the on-resistance of the latch's pwr driver
vpwr pwr_step 0 pulse(0 {vdd} 20n 100p 100p 1 2)
rpwr pwr_step pwr 2k

xdut inp inn out pwr ib vdd vss comp

.control
set num_threads=1
save v(vdd) v(pwr) v(out) v(ib) v(xdut.ready) v(xdut.d1) v(xdut.d2)
tran 20p 70n

* WAKE-UP
* As in bench/comp.sp, from pwr at mid-swing to ready and to the last exit of the tail current
* from 5 percent of its value 40 ns after pwr. The extracted cell has no device names to probe,
* so the tail current is read as the current of the two preamplifier loads, v(d1) + v(d2) over
* one rppd; the ratio needs no resistance.
let mid = 0.5*v(vdd)
meas tran pwon when v(pwr)=mid rise=1
meas tran rdy when v(xdut.ready)=mid rise=1
let tw = pwon + 40n
let itail = v(xdut.d1) + v(xdut.d2)
meas tran iw find itail at=tw
let inw = (time gt pwon)*(time lt tw)
let ew = inw*abs(itail - iw) - 0.05*abs(iw)
meas tran sw when ew=0 fall=last
let wake = (sw - pwon)*1e9
let ready_ns = (rdy - pwon)*1e9
if ready_ns > wake
  let wake = ready_ns
end
let tail_ns = (sw - pwon)*1e9

echo "tail_ns = $&tail_ns"
echo "ready_ns = $&ready_ns"
echo "wake_ns = $&wake"
.endc
.end
