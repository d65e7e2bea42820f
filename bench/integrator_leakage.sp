integrator leakage and steered currents at VL and VH

* SUPPLIES AND BIAS LINES
vdd vdd 0 {vdd}
vss vss 0 0
vcps vcps 0 {vdd-0.55}
vcns vcns 0 0.5
ven en_src 0 {vdd}
ren en_src en 1k
vpres vpre_src 0 0.45
rpre vpre_src vpre 9k

* MIRROR REFERENCES
* diode-connected copies of T1 and T2 with their cascodes, each at 18 uA
* A 0.2 V shift in each diode connection keeps the cascode saturated, as V_A and V_B do in the vic.
xt1 x1 gp vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xt1c d1 vcps x1 vdd sg13_lv_pmos w=48u l=0.5u ng=8
vshift1 gp d1 0.2
iref1 d1 vss 18u
xt2 x2 gn vss vss sg13_lv_nmos w=16u l=1u ng=4
xt2c d2 vcns x2 vss sg13_lv_nmos w=16u l=0.5u ng=4
vshift2 d2 gn 0.2
iref2 vdd d2 18u

* RAMP SOURCES
* one integrator per state and ramp level, ramp held through 100 Ohm
.param vl=0.275 vh=0.475
vchl schl 0 {vl}
rchl schl rchl 100
vchh schh 0 {vh}
rchh schh rchh 100
vdnl sdnl 0 {vl}
rdnl sdnl rdnl 100
vdnh sdnh 0 {vh}
rdnh sdnh rdnh 100
vupl supl 0 {vl}
rupl supl rupl 100
vuph suph 0 {vh}
ruph suph ruph 100
vlkl slkl 0 {vl}
rlkl slkl rlkl 100
vlkh slkh 0 {vh}
rlkh slkh rlkh 100

* CHARGING
xchl gp gn vcps vdd vss vcns rchl en vpre vdd vss integrator
xchh gp gn vcps vdd vss vcns rchh en vpre vdd vss integrator
* DISCHARGING
xdnl gp gn vdd vcps vcns vss rdnl en vpre vdd vss integrator
xdnh gp gn vdd vcps vcns vss rdnh en vpre vdd vss integrator
* UP OFF, T3 dumping, down side mirror off
xupl gp vss vdd vcps vss vcns rupl en vpre vdd vss integrator
xuph gp vss vdd vcps vss vcns ruph en vpre vdd vss integrator
* DOWN OFF, T4 dumping, up side mirror off
xlkl vdd gn vdd vcps vss vcns rlkl en vpre vdd vss integrator
xlkh vdd gn vdd vcps vss vcns rlkh en vpre vdd vss integrator

.control
set num_threads=1
op
* i(v) is the current the integrator delivers into the ramp and on into the source
let ich_l = i(vchl)
let ich_h = i(vchh)
let idn_l = -i(vdnl)
let idn_h = -i(vdnh)
let iup_l = i(vupl)
let iup_h = i(vuph)
let ilk_l = -i(vlkl)
let ilk_h = -i(vlkh)
let i_charge_vl_ua = ich_l*1e6
let i_charge_vh_ua = ich_h*1e6
let i_discharge_vl_ua = idn_l*1e6
let i_discharge_vh_ua = idn_h*1e6
let i_charge_ua = 0.5*(ich_l+ich_h)*1e6
let i_discharge_ua = 0.5*(idn_l+idn_h)*1e6
let i_leak_up_vl_na = iup_l*1e9
let i_leak_up_vh_na = iup_h*1e9
let i_leak_dn_vl_na = ilk_l*1e9
let i_leak_dn_vh_na = ilk_h*1e9
let tot_l = abs(iup_l)+abs(ilk_l)
let tot_h = abs(iup_h)+abs(ilk_h)
let i_leak_total_na = 0.5e9*(tot_l+tot_h+abs(tot_l-tot_h))
echo "i_charge_vl_ua = $&i_charge_vl_ua"
echo "i_charge_vh_ua = $&i_charge_vh_ua"
echo "i_discharge_vl_ua = $&i_discharge_vl_ua"
echo "i_discharge_vh_ua = $&i_discharge_vh_ua"
echo "i_charge_ua = $&i_charge_ua"
echo "i_discharge_ua = $&i_discharge_ua"
echo "i_leak_up_vl_na = $&i_leak_up_vl_na"
echo "i_leak_up_vh_na = $&i_leak_up_vh_na"
echo "i_leak_dn_vl_na = $&i_leak_dn_vl_na"
echo "i_leak_dn_vh_na = $&i_leak_dn_vh_na"
echo "i_leak_total_na = $&i_leak_total_na"
* drain room of T4 and T3 behind the on ramp cascode, at the hard end of each swing
let v_t4_vl_v = v(xdnl.n4)
let v_t3_vh_v = v(vdd)-v(xchh.n3)
echo "v_t4_vl_v = $&v_t4_vl_v"
echo "v_t3_vh_v = $&v_t3_vh_v"
.endc
.end
