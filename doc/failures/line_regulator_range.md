# Lower cascode line left its replica at ff_hot and sagged at ss_cold

The driver rails are now regulated onto the converter's cascode lines (bias block, CASCODE GATE LINES). The first lower regulator used a PMOS pair with an NMOS mirror driving the PMOS output device that feeds vcns.

- Failure at ff_hot: vcns sat at 0.715 V against its replica at 0.413 V, and T4 read 20.7% low at 0.05 V with the ramp at VL (`signoff sim signoff/makvic.toml integrator_mirror --corner ff_hot --samples 0`).
- Cause: the output of a PMOS pair cannot rise above the pair's source, 0.77 V at ff_hot, so the gate of the PMOS output device stayed 0.6 V below vdd and the device sourced more than the 3 uA load could take. Narrower output devices (2u/1u, then 1u/1u) only moved vcns to 0.519 V and 0.447 V.
- Fix: two matched PMOS followers lift the replica and the line onto an NMOS pair with a PMOS mirror, whose output reaches vdd. vcns now sits within 20 uV of the line level at every corner.
- Failure at ss_cold: with the latch turning at 10 MHz, vcns fell 14 mV below its still level (`signoff sim signoff/makvic.toml bias_rails --corner ss_cold --samples 0`).
- Cause: the 4u/0.5u output device needed its gate at the floor of the NMOS pair's output (0.58 V against 0.57 V) for the 3 uA standing load alone.
- Fix: the output device is 16u/0.5u. With the committed design the shift is -1.7 mV at ss_cold and below 1 mV at tt and ff_hot.
- Failure in the loop: the upper regulator had 45.5, 47.6 and 42.2 degrees of phase margin at tt, ss_cold and ff_hot with the driver's 2 pF on the line. We broke the loop at the pair input on a copy of the bias netlist (1 GH to the line, 1 F to the ac source) and ran .ac by hand.
- Cause: the 2u/1u output device left the line pole near the loop's crossover, and the Miller zero sat in the right half-plane.
- Fix: a 4u/0.5u output device and 20 kOhm in series with each Miller capacitor. The same run now gives 66, 67 and 65 degrees at 1.5, 1.2 and 1.9 MHz for the upper line, and 62, 74 and 62 degrees for the lower line.
