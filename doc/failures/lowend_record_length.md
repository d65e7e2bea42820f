# Low-end mismatch record too short

The first `make lowend` (on b77fbe4, 20 seeds at tt) gave no frequency for 9 of the 20 seeds: "1 whole periods after start, 2 needed".

- Cause: the deck stopped at 12 us, which leaves two skipped and two counted periods at the nominal 0.5 MHz. Mismatch moves the converter offset by a few mV, a tenth of the 50 mV input, so the slowest seeds ran at 0.43 MHz (period 2.35 us). Every seed kept oscillating, as the rising edges in each record show.
- Fix: a 16 us record, which holds three counted periods at 0.43 MHz.
