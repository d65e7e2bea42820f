integrator leakage at VL and VH, the drawn integrator alone

* SUPPLY AND BIAS LINES
* vcp, vcps, vcn and vcns at the bias block's levels, which are within 45 mV of these at
* every corner (operating point of the channel's integrator_leakage deck)
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src en 1k
vpres vpre_src 0 0.45
rpre vpre_src vpre 9k
vcps vcps_src vss {vdd-0.64}
rcps vcps_src vcps 20k
vcp vcp vss {vdd-0.64}
vcns vcns_src vss 0.43
rcns vcns_src vcns 20k
vcn vcn vss 0.43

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
.param vl=0.275 vh=0.475
vupl rupl vss {vl}
vuph ruph vss {vh}
vlkl rlkl vss {vl}
vlkh rlkh vss {vh}

* UP OFF
* T3 dumps through T3D, T4 off, so the ramp sees only the off ramp cascode T3C
xupl gp vss vdd vcps vss vcns rupl en vpre vdd vss integrator
xuph gp vss vdd vcps vss vcns ruph en vpre vdd vss integrator
* DOWN OFF
* T4 dumps through T4D, T3 off, so the ramp sees only the off ramp cascode T4C
xlkl vdd gn vcps vdd vss vcns rlkl en vpre vdd vss integrator
xlkh vdd gn vcps vdd vss vcns rlkh en vpre vdd vss integrator

.control
set num_threads=1
op
let i_leak_up_vl_na = i(vupl)*1e9
let i_leak_up_vh_na = i(vuph)*1e9
let i_leak_dn_vl_na = i(vlkl)*1e9
let i_leak_dn_vh_na = i(vlkh)*1e9
echo "i_leak_up_vl_na = $&i_leak_up_vl_na"
echo "i_leak_up_vh_na = $&i_leak_up_vh_na"
echo "i_leak_dn_vl_na = $&i_leak_dn_vl_na"
echo "i_leak_dn_vh_na = $&i_leak_dn_vh_na"
let tot_l = abs(i_leak_up_vl_na)+abs(i_leak_dn_vl_na)
let tot_h = abs(i_leak_up_vh_na)+abs(i_leak_dn_vh_na)
let i_leak_dc_na = max(tot_l, tot_h)
echo "i_leak_dc_na = $&i_leak_dc_na"
.endc
.end
