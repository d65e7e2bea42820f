# Low-gain chain makes the delay depend on slope

All nodes rest at the next trip point at balance, so a perfectly linear chain would have a delay of the sum of its time constants at any slope. It does not, because the chain runs out of gain before out swings.

- bench comp at tt, plain inverters after e (0.6/0.3 and 2.4/1.2 at 0.2 um): 3.9 ns to out at 3.6 mV/ns and 9.0 ns at 0.2 mV/ns. e moved only 2.5 times the input, and the inverters at 0.2 um were slow in their linear region.
- Two diode-loaded stages of gain about 3 at 0.13 um (the present cell) cut it to 1.9 ns and 7.7 ns, but each diode-loaded stage conducts at its trip point all the time, and the cell takes 119 uA at tt and 271 uA at ff_hot.
- Still open. The gain needed before out swings is about 0.6 V over the input error that the delay budget allows. A spread of 0.3 ns at 0.2 mV/ns allows 60 uV, so a gain of about 10,000, which only a regenerative stage gives. It would have to keep its gain below hysteresis, or be reset at wake-up.
