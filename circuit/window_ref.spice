.subckt window_ref vref vh vl vpre vss

* STRING
* 20 units of 5 kOhm, 19.2 squares of 260 Ohm plus heads; R_T 100 kOhm draws 5 uA from 0.5 V
xr20 vref vh vss rppd w=1u l=19.2u b=0
xr19 vh vpre vss rppd w=1u l=19.2u b=0
xr18 vpre t17 vss rppd w=1u l=19.2u b=0
xr17 t17 t16 vss rppd w=1u l=19.2u b=0
xr16 t16 t15 vss rppd w=1u l=19.2u b=0
xr15 t15 t14 vss rppd w=1u l=19.2u b=0
xr14 t14 t13 vss rppd w=1u l=19.2u b=0
xr13 t13 t12 vss rppd w=1u l=19.2u b=0
xr12 t12 vl vss rppd w=1u l=19.2u b=0
xr11 vl t10 vss rppd w=1u l=19.2u b=0
xr10 t10 t9 vss rppd w=1u l=19.2u b=0
xr9 t9 t8 vss rppd w=1u l=19.2u b=0
xr8 t8 t7 vss rppd w=1u l=19.2u b=0
xr7 t7 t6 vss rppd w=1u l=19.2u b=0
xr6 t6 t5 vss rppd w=1u l=19.2u b=0
xr5 t5 t4 vss rppd w=1u l=19.2u b=0
xr4 t4 t3 vss rppd w=1u l=19.2u b=0
xr3 t3 t2 vss rppd w=1u l=19.2u b=0
xr2 t2 t1 vss rppd w=1u l=19.2u b=0
xr1 t1 vss vss rppd w=1u l=19.2u b=0

* DECOUPLING
* against comparator kickback, sized so the string still settles the taps in under 1 us
* vh sees 4.75 kOhm, 8 pF
xcvh vh vss cap_cmim w=72.9u l=72.9u
* vl sees 24.75 kOhm, 3.4 pF, the slowest tap, 1.06 us to 0.2 mV at ss_cold with 4 pF
xcvl vl vss cap_cmim w=47.6u l=47.6u
* vpre sees 9 kOhm, 2 pF, holds the ramp precharge
xcvpre vpre vss cap_cmim w=36.5u l=36.5u

* WIRING
* tap routes to the comparators and the integrator
xcvh_wire vh vss cparasitic c=20f
xcvl_wire vl vss cparasitic c=20f
xcvpre_wire vpre vss cparasitic c=20f
.ends window_ref
