# Delay measured against the kicked tap

The comp bench first took the threshold crossing as the ramp meeting the tap node itself.

- When comp_lo powered down, its pair gate charge moved the VL tap by about 3 mV, and the crossing was then found tens of ns after out had switched (delay_lo_slow_ns = -28 ns).
- Fix: the crossing is the ramp meeting the nominal 0.475 and 0.275 V. Kickback then counts as delay, as it would in the channel. The tail room is taken when out switches, while the cell is still powered.
