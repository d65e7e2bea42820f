.subckt trim_array ramp trim0 trim1 trim2 trim3 trim4 vdd vss

* FIXED PART
* unit 9.76 um square, 1.5 fF/um2 plus fringe, 144 fF
xcf0 ramp vss cap_cmim w=9.76u l=9.76u
xcf1 ramp vss cap_cmim w=9.76u l=9.76u
xcf2 ramp vss cap_cmim w=9.76u l=9.76u
xcf3 ramp vss cap_cmim w=9.76u l=9.76u
xcf4 ramp vss cap_cmim w=9.76u l=9.76u
xcf5 ramp vss cap_cmim w=9.76u l=9.76u
xcf6 ramp vss cap_cmim w=9.76u l=9.76u
xcf7 ramp vss cap_cmim w=9.76u l=9.76u
xcf8 ramp vss cap_cmim w=9.76u l=9.76u
xcf9 ramp vss cap_cmim w=9.76u l=9.76u
xcf10 ramp vss cap_cmim w=9.76u l=9.76u
xcf11 ramp vss cap_cmim w=9.76u l=9.76u
xcf12 ramp vss cap_cmim w=9.76u l=9.76u
xcf13 ramp vss cap_cmim w=9.76u l=9.76u
xcf14 ramp vss cap_cmim w=9.76u l=9.76u
xcf15 ramp vss cap_cmim w=9.76u l=9.76u
xcf16 ramp vss cap_cmim w=9.76u l=9.76u
xcf17 ramp vss cap_cmim w=9.76u l=9.76u
* 18 fixed units and the unit size keep code 16 at 5.2 pF, which centres the mid-code sensitivity near 10 MHz/V.
* About 10 ns of each period is loop delay that does not grow with C, so the 15 units above code 16 must
* add 40% of C to lower the frequency by 25%.

* TRIM BITS
* bit 0, 1 unit
xc0_0 ramp b0 cap_cmim w=9.76u l=9.76u
* 2 um a unit, 430 Ohm times 144 fF is 0.06 ns at ss_cold, drain adds about 3 fF to an off unit
xs0 b0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* bit 1, 2 units
xc1_0 ramp b1 cap_cmim w=9.76u l=9.76u
xc1_1 ramp b1 cap_cmim w=9.76u l=9.76u
* one 2 um finger a unit, same time constant as bit 0
xs1 b1 trim1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* bit 2, 4 units
xc2_0 ramp b2 cap_cmim w=9.76u l=9.76u
xc2_1 ramp b2 cap_cmim w=9.76u l=9.76u
xc2_2 ramp b2 cap_cmim w=9.76u l=9.76u
xc2_3 ramp b2 cap_cmim w=9.76u l=9.76u
* one 2 um finger a unit, same time constant as bit 0
xs2 b2 trim2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* bit 3, 8 units
xc3_0 ramp b3 cap_cmim w=9.76u l=9.76u
xc3_1 ramp b3 cap_cmim w=9.76u l=9.76u
xc3_2 ramp b3 cap_cmim w=9.76u l=9.76u
xc3_3 ramp b3 cap_cmim w=9.76u l=9.76u
xc3_4 ramp b3 cap_cmim w=9.76u l=9.76u
xc3_5 ramp b3 cap_cmim w=9.76u l=9.76u
xc3_6 ramp b3 cap_cmim w=9.76u l=9.76u
xc3_7 ramp b3 cap_cmim w=9.76u l=9.76u
* one 2 um finger a unit, same time constant as bit 0
xs3 b3 trim3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* bit 4, 16 units
xc4_0 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_1 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_2 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_3 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_4 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_5 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_6 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_7 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_8 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_9 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_10 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_11 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_12 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_13 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_14 ramp b4 cap_cmim w=9.76u l=9.76u
xc4_15 ramp b4 cap_cmim w=9.76u l=9.76u
* one 2 um finger a unit, same time constant as bit 0
xs4 b4 trim4 vss vss sg13_lv_nmos w=32u l=0.13u ng=16

.ends trim_array
