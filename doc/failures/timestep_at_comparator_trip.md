# ngspice stops while a comparator crosses its threshold

Some channel transients stop with 'timestep too small' (step 1.25e-21 s). The node that ngspice names changes from run to run (vref, vinp, en, xhigh.pwrb), but a dump of every node at the stop shows the same picture each time: one comparator is inside its trip, node h of the balanced stage falls from about 1.1 to 0.7 V, and g2, f2 and e1 move with it.

## Why a retry does not recover
- The named node is only the first node in ngspice's order that fails the convergence test, so it says nothing about the cause.
- Every SG13G2 MOS and the rppd and rhigh resistors are OSDI models (psp103, r3_cmc). ngspice's OSDI load evaluates each device at the previous Newton iterate and makes no prediction after a rejected step. One wild iterate on a node of high gain and high impedance (g2 on its mirror, h between two current sources) can thus poison every retry down to the minimum step.
- A change that only moves the step sequence clears a given stop and makes others. Over 32 runs at tt (the linearity inputs at four common modes), gear with the sparse solver stopped in 2, with 1 fF more on h in 3, with KLU in 1, with KLU and the cap in 2. itl4 of 20, 50 and 100 stopped as often.

## Settings tried on the whole bench set
- `method=gear reltol=1e-4` (the committed setting) on commit 0f7c384: the linearity bench at tt stopped in four of its eight inputs (389 s of CPU). On commit 31e0ed6 the midcode bench at tt stopped at 0.95 us of its 0.9 V input.
- Backward Euler (`method=gear maxord=1`) at reltol 1e-4 ran through the five channel stops of an earlier commit, moved the 0.5 V frequency by 0.01% (5.19708 against 5.19663 MHz at tt on 0f7c384) and took 3.2 times the CPU (253 s against 79 s for the channel bench). With 20 mismatch samples and 51 us of linearity transient per corner, CI cannot afford it.
- Backward Euler at reltol 1e-3 cost about as much as gear at 1e-4 (72 s for the channel bench), moved the 0.5 V frequency by +0.12%, and still stopped in linearity at tt and ss_cold and in startup at tt and ff_hot on 0f7c384.
- Earlier, on single inputs: abstol=1e-10 vntol=1e-5 with rshunt=1e12 (kept) cleared two stops. reltol=1e-3 alone, cshunt, trap, tmax of 50 ps and small caps on chain nodes each cleared one stop and none is a cure.

## Cause found
A stop in the power deck at tt (0.9 V input, 0.953 us on commit 31e0ed6) was dumped node by node. The last accepted points were 1 ns apart, the tstep of the deck, while f1, f2, e2 and g2 of the VL comparator were already moving by 50 to 200 mV a step. ngspice's error control never cut the step, because a comparator node holds a few fF and swings about 0.5 V, a charge of 1 to 5 fC, and ngspice's charge tolerance chgtol is 10 fC by default. Below that the local error of such a node does not count. The next 1 ns step then jumps g2 and h across their high-gain region, Newton fails, and the retries start from its last iterate.

## Fix
`chgtol=1e-16` in the simulator options, for every bench alike. The error control now follows the comparator's nodes into each trip.

| Bench and corner | chgtol 1e-14 (default) | chgtol 1e-16 |
|---|---|---|
| midcode tt | stop at 0.95 us of 0.9 V | 10.036 MHz/V, 241 s |
| midcode ss_cold | stop at 5.25 us | 7.833 MHz/V, 150 s |
| midcode ff_hot | stop at 0.15 us | 12.157 MHz/V, 269 s |
| power tt | stop at 0.95 us | 0.218 mW, 175 s |
| startup tt, ss_cold | both stop | 2.08 and 7.07 us |
| linearity tt, ss_cold | both stop | 0.37% and 2.07% of full scale, 821 and 569 s |
| channel tt | 4.9303 MHz, 79 s | 4.9273 MHz, 130 s |

Both columns ran on 31e0ed6 with `signoff sim`, except that the startup and channel runs with 1e-16 already had the smaller VL tap capacitor of 9f8ff4c. The power deck alone to 2 us took 60 s with chgtol=1e-15, 70 s with 3e-16 and 83 s with 1e-16, and each ran through. We took 1e-16, ten times below the smallest charge swing of a comparator node. It costs about 1.6 times the CPU. A tstep of 5 ns in place of 1 ns won a fifth of that back (midcode at tt 189 s against 239 s, 10.0352 against 10.0363 MHz/V), but the startup bench at ss_cold stopped again in two of its three inputs. The error control needs the 1 ns ceiling to see a trip coming, so the channel decks keep tstep 1 ns and count fewer periods instead. The whole run on the committed setting is the check that no deck stops.
