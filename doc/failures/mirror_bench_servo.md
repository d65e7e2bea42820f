# Mirror bench servo converged to a false point and then stalled

The integrator_mirror bench holds each T1 and T2 reference at its va or vb level by driving the mirror gate from a servo on that node.

- Failure: with a linear controlled source of gain 1e4, the operating point put gp at 4706 V and read T3 at 170 times T1. With the servo bounded by a tanh to the supply range, the operating point was right but the transient ran for over 10 minutes without finishing, so we stopped it.
- Cause: an unbounded source lets the solver find points far outside the models' range. The bounded servo had no capacitance of its own, so its loop closed through the few tens of fF on va and vb, with a time constant near 1 ps.
- Fix: the servo is bounded to 0 to vdd and 100 pF on va and vb is the loop's one pole. The bench now runs in about 10 s at each corner.
