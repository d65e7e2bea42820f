integrator leakage at VL and VH with the mid-code array, fed by the bias block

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
* The small linear term keeps the servo's slope where tanh saturates, so the operating point
* cannot stop with a gate on a rail (the extracted integrator did so at ss_cold).
bgp gp vss v={vdd/2+vdd/2*tanh(300*(v(va)-v(vat)))+0.05*(v(va)-v(vat))}
cva va vss 100p
xt2c vb vcn x2 vss sg13_lv_nmos w=16u l=0.5u ng=4
xt2 x2 gn vss vss sg13_lv_nmos w=16u l=1u ng=4
iid2 vdd vb {id}
vvbt vbt vss 0.375
bgn gn vss v={vdd/2+vdd/2*tanh(300*(v(vb)-v(vbt)))+0.05*(v(vb)-v(vbt))}
cvb vb vss 100p

* RAMP SOURCES
* one integrator per state and ramp level, each with the array at mid-code
.param vl=0.275 vh=0.475
vupl rupl vss {vl}
vuph ruph vss {vh}
vlkl rlkl vss {vl}
vlkh rlkh vss {vh}

* UP OFF
* T3 dumps through T3D, T4 off, so the ramp sees only the off ramp cascode T3C
xupl gp vss vdd vcps vss vcns rupl en vpre vdd vss integrator
xaupl rupl vss vss vss vss vdd vdd vss trim_array
xuph gp vss vdd vcps vss vcns ruph en vpre vdd vss integrator
xauph ruph vss vss vss vss vdd vdd vss trim_array
* DOWN OFF
* T4 dumps through T4D, T3 off, so the ramp sees only the off ramp cascode T4C
xlkl vdd gn vcps vdd vss vcns rlkl en vpre vdd vss integrator
xalkl rlkl vss vss vss vss vdd vdd vss trim_array
xlkh vdd gn vcps vdd vss vcns rlkh en vpre vdd vss integrator
xalkh rlkh vss vss vss vss vdd vdd vss trim_array

* ARRAY UNDER A RAMP
* The off units' bottom plates float and the off switches leak them towards vss. A
* sine from VL to VH at 5 MHz shows what that costs the ramp on average, once the plates settle.
vtri stri vss sin({(vl+vh)/2} {(vh-vl)/2} 5meg)
rtri stri rtri 10
xatri rtri vss vss vss vss vdd vdd vss trim_array

.control
set num_threads=1
op
* i(v) is the current the integrator delivers into the ramp and on into the source
let i_leak_up_vl_na = i(vupl)*1e9
let i_leak_up_vh_na = i(vuph)*1e9
let i_leak_dn_vl_na = i(vlkl)*1e9
let i_leak_dn_vh_na = i(vlkh)*1e9
echo "i_leak_up_vl_na = $&i_leak_up_vl_na"
echo "i_leak_up_vh_na = $&i_leak_up_vh_na"
echo "i_leak_dn_vl_na = $&i_leak_dn_vl_na"
echo "i_leak_dn_vh_na = $&i_leak_dn_vh_na"
* drain room behind the off cascodes
let v_t3_v = v(vdd)-v(xupl.n3)
let v_t4_v = v(xlkl.n4)
echo "v_t3_v = $&v_t3_v"
echo "v_t4_v = $&v_t4_v"
let tot_l = abs(i_leak_up_vl_na)+abs(i_leak_dn_vl_na)
let tot_h = abs(i_leak_up_vh_na)+abs(i_leak_dn_vh_na)
let i_leak_dc_na = max(tot_l, tot_h)
echo "i_leak_dc_na = $&i_leak_dc_na"
save i(vtri)
tran 1n 4u
meas tran q_pump integ i(vtri) from=2u to=4u
let i_array_na = q_pump/2u*1e9
echo "i_array_na = $&i_array_na"
let i_leak_total_na = op1.i_leak_dc_na+abs(i_array_na)
echo "i_leak_total_na = $&i_leak_total_na"
.endc
.end
