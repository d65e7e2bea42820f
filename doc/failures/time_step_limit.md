# A coarser time step stops the channel decks

The channel decks cost most of the CPU time of CI, and at 0.1 V most of the time points of the midcode deck come from the 1 ns print step, which ngspice also takes as the largest internal step. We tried a print step of 5 and 10 ns on the midcode and linearity decks (`signoff sim signoff/makvic.toml BENCH --corner C --samples 0` on copies of eb97c20, runs s/tsN_BENCH_CORNER).

| Deck and corner | tran 1n | tran 5n | tran 10n |
|---|---|---|---|
| midcode tt | 10.0353 MHz/V, 586 s CPU | timestep too small at 2.29 us | timestep too small at 2.10 us |
| midcode ss_cold | | | timestep too small |
| linearity tt | | stopped by hand before its end | timestep too small |
| linearity ss_cold | | | timestep too small |

Each stop names node vref, with a last step of 1.25e-20 or 6.25e-21 s, at times from 0.79 to 6.3 us. We did not trace the cause further and keep the 1 ns step.

Once the frequency decks started from the operating point we tried 5 ns again at the inputs below 0.3 V (runs n_mid and n_lin). Midcode at 0.1 V ran through at tt, ss_cold and ff_hot, and at tt its period was within 0.001% of the 1 ns run, but linearity at ss_cold stopped at 0.05 V after 12.0 us with the same message on vref. The 1 ns step stays.
