# Trim span short of 25% on the channel

The trim bench first read the ramp capacitance by AC and gave the gain span from C alone, 25.31 to 25.85% at the three corners. Run on the channel, with the code stepped on the 0.8 V calibration reference (bench trim on e95e543, signoff sim at each corner, runs trim_old_CORNER), code 31 lowered the frequency by only 23.85% (tt), 23.82% (ss_cold) and 23.70% (ff_hot). Code 0 raised it by 50.7, 50.4 and 50.2%.

## Cause
At tt the settled period is 128.28 ns at code 16 and 168.45 ns at code 31, where the AC bench gives 5.225 and 7.030 pF. So T = a C + b with a = 22.3 ns/pF and b = 12.0 ns. The loop delay of comparator, latch and cascode drivers does not grow with C. The window compensation removes a time proportional to C, so it cancels the delay at code 16 alone. With 9% of the period fixed, the 34.5% step of C from code 16 to code 31 moved the frequency by 23.9%. The array had been sized from C alone.

## Fix
Not mended. A larger unit with fewer fixed units meets the span, but the larger off units at code 16 hold start-up at ff_hot back by one half-period. The three attempts and what each moved are in doc/attempts/trim_span.md. The row stands on signoff/pending.
