# Wake-up read as 83 ns at ss_cold

The first comp bench at ss_cold gave wake_hi_ns = 83 with ready 8 ns after pwr_hi.

- Cause: the bench took the final tail current just before the next crossing of VH. By then the ramp had moved 0.2 V up from VL and the tail had lost V_DS (0.1 V at VH at ss_cold), so its current was lower than at wake-up and the 5% band was left only when the ramp started to move.
- Fix: the bench takes the final value 40 ns after pwr, while the slow ramp still stands near the other threshold. wake_ns is then 11.6 at ss_cold, 12.5 at tt and 9.9 at ff_hot.
