# ngspice control loops over string labels

The first stability deck looped `foreach input 0p05 0p5 0p9` and `foreach loop mn an mp ap` and branched with `if $loop eq mn`.

- `if` compares numbers, so the string tests never matched and the gate node name stayed unset ("gate: no such variable").
- `set input = 0p05` without quotes printed as 0, since 0p05 parses as a number with a pico suffix.
- `let pm_$loop = ...` does not build a vector name, and vectors made before an `op` vanish from the next plot.

Fix: loop over numbers (`foreach m 1 2 3 4`, `if $m = 1`), quote string values, keep running minima in shell variables (`set pm_mn = "$&pm"`), and read the first run of a Tian pair through `{$first}.vector`.
