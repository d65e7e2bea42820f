# Trim span

The trim_span row asks that code 31 lowers and code 0 raises the channel's frequency by at least 25% against code 16, at every corner. Bench trim runs the channel on the 0.8 V calibration reference and steps the code from 16 to 31 and 0. The array of 23 fixed and 31 trim units of 9.12 um gives 23.85% (tt), 23.82% (ss_cold) and 23.70% (ff_hot) down and about +50% up (signoff sim at each corner on e95e543). About 12 ns of each period at 0.8 V is loop delay that does not grow with C, so the 34.5% step of C from code 16 to 31 moves the frequency by only 23.9%. doc/failures/trim_span_loop_delay.md gives the cause.

Each attempt keeps code 16 near 5.22 pF, so that the mid-code sensitivity and the window compensation stay where they are, and makes the 15 units above code 16 a larger share of C.

## Attempts

| Attempt | Array | C at code 0, 16, 31 (tt) | trim_span (tt, ss_cold, ff_hot) | Other rows | Kept |
|---|---|---|---|---|---|
| before | 23 fixed, 31 trim, 9.12 um, 11 x 5 map and one inner dummy | 3.291, 5.225, 7.030 pF | 23.85, 23.82, 23.70% | | |
| 1 | 18 fixed, 31 trim, 9.76 um, 7 x 7 map | 2.970, 5.221, 7.280 pF | 26.34, 26.34, 26.17% | start-up at ff_hot 2.68 us against 1.73, comp_offset 2.38 mV against 1.80, integrator_mirror no value at ss_cold | no |
| 2 | 18 fixed, 31 trim, 9.76 um, 11 x 5 map with six inner dummies | 2.989, 5.207, 7.281 pF | 26.53, 26.51, 26.38% | start-up at ff_hot 2.66 us, comp samples drawn as before | no |
| 3 | as attempt 2, ramp preset moved from 0.45 V to a 0.25 V tap | as attempt 2 | 26.33% at ff_hot | start-up 1.63, 4.19, 3.14 us, window_settle 1.03 us at tt and 1.23 us at ss_cold | no |

Attempt 1 is e65fc76, run whole by `.ci/run` on a fresh clone. The span was met with 1.2 points to spare, and code 0 raised the frequency by 64%. Three other rows moved.

- Start-up at ff_hot and 0.05 V is set by one half-period. The one that begins 1.83 us after en lies 2.04% above its settled length (953.4 against 934.3 ns), just outside the bench's 2%, so the first valid edge moved one half-period later. A copy of the start-up deck at 0.05 V with the plates probed (runs diag_old and diag_main) gives 951.1 ns for the same half-period on the old array. The off units' bottom plates swing down to -0.19 V in the first microsecond at ff_hot and creep up over the next few, so their charge still moves while that half-period runs.
- comp_offset went from 1.80 to 2.38 mV. The comp bench puts the mid-code array on the ramp ahead of the comparators, and signoff draws mismatch in device order. The 7 x 7 array has 81 units where the old one had 91, so every comparator sample drew new values. Nothing in the comparator changed.
- integrator_mirror gave no value at ss_cold, where the operating point with the plates held at 0.2 V failed ('timestep too small').

We reverted the array (9c4f543).

Attempt 2 keeps 91 units in the drawn map, five fixed units becoming dummies, so that the comparators keep their draws. Two samples of the comp bench at tt give the same trip points (vsb and vrb) on the old array and on this one (runs old_comp and a2_comp). Only the figures that read the ramp's capacitance moved, comp_loop_residual from 0.108 to 0.098 ns at tt. integrator_mirror at ss_cold still failed its operating point. A start for the cascode lines (.nodeset in the bench) lets it converge, and it gives 1.57493%, the figure of the old array to the last digit (run a2_mirror2_ss_cold). Bench trim at each corner (runs a2_trim_CORNER) meets the span with 1.4 points to spare.

Start-up at ff_hot still failed, with 2.66 us at 0.05 V (run a2_startup_ff_hot). The half-period from 1.81 us lies 2.09% above its settled length, and the rising and falling halves after it alternate about the settled ones (+2.09, -0.80, +0.72, -0.31%). A copy of the start-up deck at 0.05 V that starts the off plates of bits 0 to 3 at 0.1 V, near where a running ramp leaves them, gives +0.01, -0.09, +0.07, -0.03% for the same halves (run e1_ic). So the plates are the cause. While en is low they settle at ground with the ramp preset at 0.45 V. Once the ramp runs down to VL they swing to -0.19 V, and at 105 C the switch drains conduct until the plates have crept up to their running level, which takes microseconds. Larger units hold more charge and creep more slowly.

Attempt 3 keeps the array of attempt 2 and moves the ramp precharge vpre to the string's tap at 0.25 V, 25 mV below VL, so that a ramp that starts from the preset never takes the off plates below ground. The start-up bench at each corner (runs a3_startup_CORNER) gives 1.63 us at tt, 4.19 us at ss_cold and 3.14 us at ff_hot, against 1.69, 3.80 and 1.73 us. The first ramp now has 0.2 V to run where it had 25 mV, and at ff_hot the halves after it alternate by 1 to 2.5% about the settled ones. The vpre tap with its 2 pF beside VL also slowed the window taps (bench window_shrink, runs a3_window_CORNER): window_settle 1.03 us at tt, 1.23 us at ss_cold and 0.85 us at ff_hot against at most 1 us. We left it out.

## Where it stands
The span needs the units above code 16 to be a larger share of C, which means larger units. The larger off units then carry the plates' creep into the first microseconds at 105 C and cost start-up at ff_hot one half-period. What remains open is a start for the off plates that matches a running ramp without moving the preset, for example switches that hold the plates of the bits that are off at 0.175 V below the preset while en is low. That is a new circuit in the array and is not built.
