# Mirror bench servo converged to a false point and then stalled

The integrator_mirror bench holds each T1 and T2 reference at its va or vb level by driving the mirror gate from a servo on that node.

- Failure: with a linear controlled source of gain 1e4, the operating point put gp at 4706 V and read T3 at 170 times T1. With the servo bounded by a tanh to the supply range, the operating point was right but the transient ran for over 10 minutes without finishing, so we stopped it.
- Cause: an unbounded source lets the solver find points far outside the models' range. The bounded servo had no capacitance of its own, so its loop closed through the few tens of fF on va and vb, with a time constant near 1 ps.
- Fix: the servo is bounded to 0 to vdd and 100 pF on va and vb is the loop's one pole. The bench now runs in about 10 s at each corner.

## Later, on the extracted integrator

- Failure: with the drawn integrator in the bench, the operating point at ff_hot put gn on vss and vb at 0.097 V, and read T4 78.5% below T2 at 0.05 V. At ss_cold the operating point did not converge. The schematic gave 4.18% and 1.58% there.
- Cause: where tanh saturates its slope is zero, so once a Newton step lands there the servo gives the solver no direction back. Which side the solver lands on depends on the netlist, here on the extracted dummies and junction areas. The same 78.5% at 1.1 uA appears in the crossings of doc/crossings.md at ff with 1.08 V, so that figure was the bench and not the integrator.
- Fix: each servo adds 0.05 times its error to the tanh, which moves the gate by about 0.3 mV at balance and leaves a slope everywhere. `signoff sim signoff/makvic.toml integrator_mirror --corner CORNER --samples 0` on e13d32d with the extracted integrator gives 1.84% (tt), 1.57% (ss_cold) and 4.17% (ff_hot), as on the schematic.

## The leakage bench
- Failure: the whole run of `.ci/run` on 4adcd36 stopped the channel configuration's integrator_leakage bench at ss_cold with 'Transient op failed, timestep too small', so the row had no value there and the run ended SIGNOFF FAIL. The bench on the integrator alone (signoff/integrator.toml) passed at every corner.
- Cause: bench/integrator_leakage.sp holds its T1 and T2 references with the same tanh servo, which had not been given the linear term.
- Fix: both leakage benches take the same 0.05 times the error. `signoff sim signoff/makvic.toml integrator_leakage --corner CORNER --samples 0` then gives 0.83 nA (tt), 0.078 nA (ss_cold) and 25.98 nA (ff_hot), and the integrator's own configuration gives 0.10, 0.002 and 19.81 nA as before.
