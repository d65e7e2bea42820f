# Converter too slow to start

With the first OTAs (0.33 uA tail, Miller capacitors of 0.8 pF across T1 and T2) the startup bench at tt gave 2.39 us to the first valid edge at 0.05 V, against 2 us. The midcode bench also showed the 0.9 V frequency still rising 2 us after enable.

- Cause: at enable gp starts at vdd and gn at vss. OTA1 and OTA2 must slew them, and the Miller capacitor, by about 0.4 V with 0.33 uA, which takes about 2.5 us.
- Fix: the bias block feeds the two main OTAs with 3 uA instead of 1 uA (ib_n1, ib_p1), which triples their tail current and loop bandwidth. The attenuator OTAs keep 1 uA, since a faster aux loop lost its phase margin (7 degrees at 0.5 V when every OTA ran at three times the current).
- Check: startup at tt now gives 1.30 us (0.05 V) and 0.45 us (0.5 V). Stability at tt keeps 75 and 82 degrees on the main loops and 50 degrees on the aux loops.
