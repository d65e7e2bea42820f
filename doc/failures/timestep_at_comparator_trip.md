# ngspice stops while a comparator crosses its threshold

In the whole run some channel transients stop with 'timestep too small'. The node that ngspice names changes from run to run (vref, vinn, en, ib_hi), but a dump of every node at the stop shows the same picture each time: the gain chain of one comparator (nodes e, f, g and h in circuit/comp.spice) sits near mid-rail while the ramp crosses the threshold, and the latch input has just started to move.

- Cause: not found yet. The stop depends on the exact step sequence. The 0.35 V input of the linearity bench at tt stops at 0.79 us when run inside the eight-input deck and also alone with the same stop time, but not with a shorter stop time.
- Tried on that input alone: abstol=1e-10 vntol=1e-5 with rshunt=1e12 (now in the configuration, it cleared two of the first stops), itl4=50, method=trap and klu still stop; reltol=1e-3 and cshunt=1e-17 run through, but cshunt=1e-17 still stops in the vcm bench at tt.
- Also tried on that input alone: 2 fF of cparasitic on the comparator's gain nodes, on its stage sources, on its cascode and mirror nodes, or on its ready nodes. Each of the four runs through, including the ones on nodes far from the trip point, so any small change of the step sequence clears this one stop. None of them is a fix, and none is in the design.
- Open: the linearity, vcm and startup rows have no value at tt in the whole run, and they stand on the pending list. The next step is to remove the near-linear region of the comparator chain (a regenerative stage with hysteresis), which the loop-delay budget asks for anyway.
