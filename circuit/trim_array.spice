.subckt trim_array ramp trim0 trim1 trim2 trim3 trim4 vdd vss

* FIXED PART
* unit 9.12 um square, 1.5 fF/um2 plus fringe, 126 fF
xcf0 ramp vss cap_cmim w=9.12u l=9.12u
xcf1 ramp vss cap_cmim w=9.12u l=9.12u
xcf2 ramp vss cap_cmim w=9.12u l=9.12u
xcf3 ramp vss cap_cmim w=9.12u l=9.12u
xcf4 ramp vss cap_cmim w=9.12u l=9.12u
xcf5 ramp vss cap_cmim w=9.12u l=9.12u
xcf6 ramp vss cap_cmim w=9.12u l=9.12u
xcf7 ramp vss cap_cmim w=9.12u l=9.12u
xcf8 ramp vss cap_cmim w=9.12u l=9.12u
xcf9 ramp vss cap_cmim w=9.12u l=9.12u
xcf10 ramp vss cap_cmim w=9.12u l=9.12u
xcf11 ramp vss cap_cmim w=9.12u l=9.12u
xcf12 ramp vss cap_cmim w=9.12u l=9.12u
xcf13 ramp vss cap_cmim w=9.12u l=9.12u
xcf14 ramp vss cap_cmim w=9.12u l=9.12u
xcf15 ramp vss cap_cmim w=9.12u l=9.12u
xcf16 ramp vss cap_cmim w=9.12u l=9.12u
xcf17 ramp vss cap_cmim w=9.12u l=9.12u
xcf18 ramp vss cap_cmim w=9.12u l=9.12u
xcf19 ramp vss cap_cmim w=9.12u l=9.12u
xcf20 ramp vss cap_cmim w=9.12u l=9.12u
xcf21 ramp vss cap_cmim w=9.12u l=9.12u
xcf22 ramp vss cap_cmim w=9.12u l=9.12u
* The unit size centres the mid-code sensitivity near 10 MHz/V at tt,
* so that ss_cold and ff_hot keep room to the 25% band on either side

* TRIM BITS
* bit 0, 1 unit
xc0_0 ramp b0 cap_cmim w=9.12u l=9.12u
* 2 um a unit, 430 Ohm times 126 fF is 0.05 ns at ss_cold, drain adds about 3 fF to an off unit
xs0 b0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* bit 1, 2 units
xc1_0 ramp b1 cap_cmim w=9.12u l=9.12u
xc1_1 ramp b1 cap_cmim w=9.12u l=9.12u
* one 2 um finger a unit, same time constant as bit 0
xs1 b1 trim1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* bit 2, 4 units
xc2_0 ramp b2 cap_cmim w=9.12u l=9.12u
xc2_1 ramp b2 cap_cmim w=9.12u l=9.12u
xc2_2 ramp b2 cap_cmim w=9.12u l=9.12u
xc2_3 ramp b2 cap_cmim w=9.12u l=9.12u
* one 2 um finger a unit, same time constant as bit 0
xs2 b2 trim2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* bit 3, 8 units
xc3_0 ramp b3 cap_cmim w=9.12u l=9.12u
xc3_1 ramp b3 cap_cmim w=9.12u l=9.12u
xc3_2 ramp b3 cap_cmim w=9.12u l=9.12u
xc3_3 ramp b3 cap_cmim w=9.12u l=9.12u
xc3_4 ramp b3 cap_cmim w=9.12u l=9.12u
xc3_5 ramp b3 cap_cmim w=9.12u l=9.12u
xc3_6 ramp b3 cap_cmim w=9.12u l=9.12u
xc3_7 ramp b3 cap_cmim w=9.12u l=9.12u
* one 2 um finger a unit, same time constant as bit 0
xs3 b3 trim3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* bit 4, 16 units
xc4_0 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_1 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_2 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_3 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_4 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_5 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_6 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_7 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_8 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_9 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_10 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_11 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_12 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_13 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_14 ramp b4 cap_cmim w=9.12u l=9.12u
xc4_15 ramp b4 cap_cmim w=9.12u l=9.12u
* one 2 um finger a unit, same time constant as bit 0
xs4 b4 trim4 vss vss sg13_lv_nmos w=32u l=0.13u ng=16

.ends trim_array
