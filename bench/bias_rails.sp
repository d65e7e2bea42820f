driver rails of the bias block under the latch's gate charge at 10 MHz

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src en 1k
vpres vpre_src 0 0.45
rpre vpre_src vpre 9k
xbias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd vss bias
vln1 vdd ib_n1 0
vln2 vdd ib_n2 0
vlp1 vdd ib_p1 0
vlp2 vdd ib_p2 0
vlhi vdd ib_hi 0
vllo vdd ib_lo 0

* MIRROR REFERENCES
* T1 and T2 as in the vic at 0.9 V, held at va and vb by a bounded servo on each gate
.param id=18u
xt1 x1 gp vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xt1c va vcp x1 vdd sg13_lv_pmos w=48u l=0.5u ng=8
iid1 va vss {id}
vvat vat vss 0.825
bgp gp vss v={vdd/2+vdd/2*tanh(300*(v(va)-v(vat)))}
cva va vss 100p
xt2c vb vcn x2 vss sg13_lv_nmos w=16u l=0.5u ng=4
xt2 x2 gn vss vss sg13_lv_nmos w=16u l=1u ng=4
iid2 vdd vb {id}
vvbt vbt vss 0.375
bgn gn vss v={vdd/2+vdd/2*tanh(300*(v(vb)-v(vbt)))}
cvb vb vss 100p

* LATCH AND INTEGRATOR
* set and reset pulses from 2 us on turn the latch every 50 ns, fout at 10 MHz
vsb sb vss pulse({vdd} 0 2.05u 100p 100p 5n 100n)
vrb rb vss pulse({vdd} 0 2.1u 100p 100p 5n 100n)
xlatch sb rb en g3c g3d g4c g4d pwr_hi pwr_lo fout vcps vcns vdd vss latch
xint gp gn g3c g3d g4c g4d ramp en vpre vdd vss integrator
vramp ramp vss 0.375

.control
set num_threads=1
save v(vcps) v(vcns) v(vcp) v(vcn) v(fout)
tran 1n 5u
meas tran vcps_still avg v(vcps) from=1.5u to=2u
meas tran vcps_run avg v(vcps) from=3u to=5u
meas tran vcps_top max v(vcps) from=3u to=5u
meas tran vcns_still avg v(vcns) from=1.5u to=2u
meas tran vcns_run avg v(vcns) from=3u to=5u
meas tran vcns_low min v(vcns) from=3u to=5u
meas tran vcp_run avg v(vcp) from=3u to=5u
meas tran vcn_run avg v(vcn) from=3u to=5u
let vcps_shift_mv = (vcps_run-vcps_still)*1e3
let vcps_step_mv = (vcps_top-vcps_run)*1e3
let vcns_shift_mv = (vcns_run-vcns_still)*1e3
let vcns_step_mv = (vcns_run-vcns_low)*1e3
let vcp_shift_mv = (vcp_run-vcps_still)*1e3
let vcn_shift_mv = (vcn_run-vcns_still)*1e3
echo "vcps_shift_mv = $&vcps_shift_mv"
echo "vcps_step_mv = $&vcps_step_mv"
echo "vcns_shift_mv = $&vcns_shift_mv"
echo "vcns_step_mv = $&vcns_step_mv"
echo "vcp_shift_mv = $&vcp_shift_mv"
echo "vcn_shift_mv = $&vcn_shift_mv"
meas tran fout_rise1 when v(fout)=0.5 rise=5
meas tran fout_rise2 when v(fout)=0.5 rise=25
let f_mhz = 20/(fout_rise2-fout_rise1)*1e-6
echo "f_mhz = $&f_mhz"
.endc
.end
