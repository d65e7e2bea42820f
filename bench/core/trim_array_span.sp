trim array alone at codes 0, 16 and 31, capacitance from the ramp slope across the window

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TRIM CODES
* logic levels through 1 kOhm, as the channel's gates drive them
rhi vdd hi 1k
rlo vss lo 1k

* RAMP CURRENTS
* 10 uA from 0 V, the integrator's current at 0.5 V differential
i0 0 r0 dc 0 pwl(0 0 1n 10u)
i16 0 r16 dc 0 pwl(0 0 1n 10u)
i31 0 r31 dc 0 pwl(0 0 1n 10u)
.ic v(r0)=0 v(r16)=0 v(r31)=0

* ARRAYS
xa0 r0 lo lo lo lo lo vdd vss trim_array
xa16 r16 lo lo lo lo hi vdd vss trim_array
xa31 r31 hi hi hi hi hi vdd vss trim_array

.control
set num_threads=1
tran 0.1n 600n
meas tran t0_low when v(r0)=0.275 rise=1
meas tran t0_high when v(r0)=0.475 rise=1
meas tran t16_low when v(r16)=0.275 rise=1
meas tran t16_high when v(r16)=0.475 rise=1
meas tran t31_low when v(r31)=0.275 rise=1
meas tran t31_high when v(r31)=0.475 rise=1
let c_code0_pf = 10e-6*(t0_high-t0_low)/0.2*1e12
let c_code16_pf = 10e-6*(t16_high-t16_low)/0.2*1e12
let c_code31_pf = 10e-6*(t31_high-t31_low)/0.2*1e12
* gain spans as in bench/trim_capacitance.sp
let gain_up = 100*(c_code16_pf/c_code0_pf-1)
let gain_down = 100*(1-c_code16_pf/c_code31_pf)
let span_pct = 0.5*(gain_up+gain_down-abs(gain_up-gain_down))
echo "c_code0_pf = $&c_code0_pf"
echo "c_code16_pf = $&c_code16_pf"
echo "c_code31_pf = $&c_code31_pf"
echo "gain_span_up_pct = $&gain_up"
echo "gain_span_down_pct = $&gain_down"
echo "span_pct = $&span_pct"
.endc
.end
