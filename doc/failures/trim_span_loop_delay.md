# Trim span short of 25% on the channel

The trim bench first read the ramp capacitance by AC and gave the gain span from C alone, 25.31 to 25.85% at the three corners. Run on the channel, with the code stepped on the 0.8 V calibration reference (bench trim on e95e543, signoff sim at each corner, runs trim_old_CORNER), code 31 lowered the frequency by only 23.85% (tt), 23.82% (ss_cold) and 23.70% (ff_hot). Code 0 raised it by 50.7, 50.4 and 50.2%.

## Cause
At tt the settled period is 128.28 ns at code 16 and 168.45 ns at code 31, where the AC bench gives 5.225 and 7.030 pF. So T = a C + b with a = 22.3 ns/pF and b = 12.0 ns. The loop delay of comparator, latch and cascode drivers does not grow with C. The window compensation removes a time proportional to C, so it cancels the delay at code 16 alone. With 9% of the period fixed, the 34.5% step of C from code 16 to code 31 moved the frequency by 23.9%. The array had been sized from C alone.

## Fix
- 18 fixed units and 31 trim units of 9.76 um (144 fF), in place of 23 and 31 units of 9.12 um (126 fF). Code 16 stays at 5.221 pF (5.225 before) and the mid-code sensitivity with it, while the 15 units above code 16 add 39.4% of C instead of 34.5%.
- The drawn array is a 7 x 7 map with bit 0 at the centre, each bit and the fixed part symmetric about both axes, and a ring of 32 dummy units. The PCell centres its via array in a 9.76 um unit, so the TopMetal1 plate sits 0.47 um inside the MIM and the ramp bridges reach that far.
- Check, bench trim on the new array (signoff sim at each corner, runs trim_new_CORNER): code 31 lowers the frequency by 26.34% (tt), 26.31% (ss_cold) and 26.17% (ff_hot), code 0 raises it by 64.5, 64.0 and 63.9%. The array alone gives 28.72, 28.88 and 28.17% (signoff run of signoff/trim_array.toml, which also passes DRC, LVS and its fault).
- A code step near code 0 is now 4.9% of C (144 fF on 2.97 pF). The calibration needs codes near 9 at ss_cold and near 23 at ff_hot, where a step is 3.4% and 2.2%.
