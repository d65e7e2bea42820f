# ngspice stops while a comparator crosses its threshold

Some channel transients stop with 'timestep too small' (step 1.25e-21 s). The node that ngspice names changes from run to run (vref, vinp, en, xhigh.pwrb), but a dump of every node at the stop shows the same picture each time: one comparator is inside its trip, node h of the balanced stage falls from about 1.1 to 0.7 V, and g2, f2 and e1 move with it.

## Cause, as far as we got
- The named node is only the first node in ngspice's order that fails the convergence test, so it says nothing about the cause.
- Every SG13G2 MOS and the rppd and rhigh resistors are OSDI models (psp103, r3_cmc). ngspice's OSDI load evaluates each device at the previous Newton iterate and makes no prediction after a rejected step. One wild iterate on a node of high gain and high impedance (g2 on its mirror, h between two current sources) can thus poison every retry down to the minimum step.
- A change that only moves the step sequence clears a given stop and makes others. Over 32 runs at tt (the linearity inputs at four common modes), gear with the sparse solver stopped in 2, with 1 fF more on h in 3, with KLU in 1, with KLU and the cap in 2. itl4 of 20, 50 and 100 stopped as often.

## Settings tried on the whole bench set
- `method=gear reltol=1e-4` (the committed setting) on commit 0f7c384: the linearity bench at tt stopped in four of its eight inputs (389 s of CPU). On commit 31e0ed6 the midcode bench at tt stopped at 0.95 us of its 0.9 V input.
- Backward Euler (`method=gear maxord=1`) at reltol 1e-4 ran through the five channel stops of an earlier commit, moved the 0.5 V frequency by 0.01% (5.19708 against 5.19663 MHz at tt on 0f7c384) and took 3.2 times the CPU (253 s against 79 s for the channel bench). With 20 mismatch samples and 51 us of linearity transient per corner, CI cannot afford it.
- Backward Euler at reltol 1e-3 cost about as much as gear at 1e-4 (72 s for the channel bench), moved the 0.5 V frequency by +0.12%, and still stopped in linearity at tt and ss_cold and in startup at tt and ff_hot on 0f7c384.
- Earlier, on single inputs: abstol=1e-10 vntol=1e-5 with rshunt=1e12 (kept) cleared two stops. reltol=1e-3 alone, cshunt, trap, tmax of 50 ps and small caps on chain nodes each cleared one stop and none is a cure.

## Fix
Not found yet. The simulator settings stay at `method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12` for every bench alike. The repair that remains is in the comparator, a trip with no high-gain node resting on two current sources. Until then each run that stops stands on signoff/pending as not measured, with the time and node of its stop.
