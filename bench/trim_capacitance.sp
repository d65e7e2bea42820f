trim array capacitance on the ramp at codes 0, 16 and 31

* SUPPLIES AND BIAS LINES
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src en 1k
xbias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd vss bias
vln1 vdd ib_n1 0
vln2 vdd ib_n2 0
vlp1 vdd ib_p1 0
vlp2 vdd ib_p2 0
vlhi vdd ib_hi 0
vllo vdd ib_lo 0
vpres vpre_src 0 0.45
rpre vpre_src vpre 9k
* comparator pair source and drain levels
vtail tail 0 0.95
vpair pair 0 0.3

* MIRROR REFERENCES
* diode-connected copies of T1 and T2 with their cascodes, each at 18 uA
* A 0.2 V shift in each diode connection keeps the cascode saturated, as V_A and V_B do in the vic.
xt1 x1 gp vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xt1c d1 vcp x1 vdd sg13_lv_pmos w=48u l=0.5u ng=8
vshift1 gp d1 0.2
iref1 d1 vss 18u
xt2 x2 gn vss vss sg13_lv_nmos w=16u l=1u ng=4
xt2c d2 vcn x2 vss sg13_lv_nmos w=16u l=0.5u ng=4
vshift2 d2 gn 0.2
iref2 vdd d2 18u

* TRIM CODES
rhi vdd hi 1k
rlo vss lo 1k

* RAMP DRIVES
* mid-window DC with a 1 V ac drive through 100 Ohm, the charging current flows into the source
vd0 s0 0 dc 0.375 ac 1
rd0 s0 r0 100
vd16 s16 0 dc 0.375 ac 1
rd16 s16 r16 100
vd31 s31 0 dc 0.375 ac 1
rd31 s31 r31 100

* CODE 0
xa0 r0 lo lo lo lo lo vdd vss trim_array
xi0 gp gn vcps vdd vss vcns r0 en vpre vdd vss integrator
xp0a pair r0 tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp0b pair r0 tail vdd sg13_lv_pmos w=8u l=0.5u ng=2

* CODE 16
xa16 r16 lo lo lo lo hi vdd vss trim_array
xi16 gp gn vcps vdd vss vcns r16 en vpre vdd vss integrator
xp16a pair r16 tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp16b pair r16 tail vdd sg13_lv_pmos w=8u l=0.5u ng=2

* CODE 31
xa31 r31 hi hi hi hi hi vdd vss trim_array
xi31 gp gn vcps vdd vss vcns r31 en vpre vdd vss integrator
xp31a pair r31 tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp31b pair r31 tail vdd sg13_lv_pmos w=8u l=0.5u ng=2

.control
set num_threads=1
ac lin 1 1meg 1meg
* C from the imaginary part of the node admittance, free of the parallel conductance
let w = 2*pi*1e6
let c0 = imag((v(s0)-v(r0))/100/v(r0))/w
let c16 = imag((v(s16)-v(r16))/100/v(r16))/w
let c31 = imag((v(s31)-v(r31))/100/v(r31))/w
let c_code0_pf = real(c0)*1e12
let c_code16_pf = real(c16)*1e12
let c_code31_pf = real(c31)*1e12
let cap_span_up_pct = 100*(c_code31_pf/c_code16_pf-1)
let cap_span_down_pct = 100*(1-c_code0_pf/c_code16_pf)
let gain_up = 100*(c_code16_pf/c_code0_pf-1)
let gain_down = 100*(1-c_code16_pf/c_code31_pf)
echo "c_code0_pf = $&c_code0_pf"
echo "c_code16_pf = $&c_code16_pf"
echo "c_code31_pf = $&c_code31_pf"
echo "cap_span_up_pct = $&cap_span_up_pct"
echo "cap_span_down_pct = $&cap_span_down_pct"
echo "gain_span_up_pct = $&gain_up"
echo "gain_span_down_pct = $&gain_down"
.endc
.end
