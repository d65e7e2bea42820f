# Latch started in the discharging state

The first run of the new comp bench at tt, with comp_hi powered while en is low, left the latch in the discharging state from enable until the ramp reached VL at 1.9 us.

- At 10 ns, with en still low, comp_hi showed ready high (rd at 0.61 V) and an undefined h, so sb was low. q = nand(sb, qb) went high while en held qb high, and when en rose qb fell, pwr_hi dropped and comp_lo took over with the ramp still above VL.
- Cause: the keeper on rd was gated by rdb, so rd and rdb formed a latch whose state came from the operating point. With ib dead the copy carries nothing, but nothing pulled a high rd down either.
- Fix: the keeper gate is tied to vdd (circuit/comp.spice, READY), so rd falls whenever ib is dead, whatever the operating point, and h is held at its inactive level. The copy is 1:1 with the diode and beats the keeper at ss_cold (ready 8 ns after pwr there).
- Check: `signoff sim signoff/makvic.toml comp --corner tt,ss_cold,ff_hot --samples 0 -j 2` on the committed cell. At 15 ns, with en low, q is at 0 V and pwr_hi and sb at vdd at every corner (q_en_low_v, pwr_hi_en_low_v, sb_en_low_v). The latch first flips 1.93 ns (tt), 2.43 ns (ss_cold) and 1.62 ns (ff_hot) after the ramp first crosses VH (start_margin_ns), and comp_hi is ready 45 ns after en at tt.
- Start-up in the channel at ss_cold, `signoff sim signoff/makvic.toml startup --corner ss_cold --samples 0`: at 0.05 V fout first rises at 0.60 us and then toggles only at its regular edges (falls at 2.52 and 4.87 us, rises at 3.70 and 6.05 us), so no false flip is left. t_valid is 2.42 us at 0.05 V and 1.55 us at 0.5 V; the first discharge takes 1.92 us against 1.18 us in the next period, which is the converter still settling, not the latch.
- The same bench at tt and ff_hot (`--corner tt,ff_hot -j 2`) ran through with regular edges only: t_valid 1.43 and 0.56 us at tt, 1.50 and 0.45 us at ff_hot (0.05 and 0.5 V).
