# Wake-up glitch from the replica inverter

With the power switches closing, the diode-connected replica inverter on e drives e up towards its trip point before the pair has charged its diode loads and the d1 copy starts to pull e down.

- bench comp at tt: e reached 0.60 V at wake-up, out went low for about 1 ns, and the latch set while the ramp was 20 mV below VH. The channel would then run one half-period backwards.
- Fix: the preset on e and the enable of the output NAND (ready) let go about 2 ns after pwr, through a long-channel delay stage. pwr itself still forces out high at once when the cell is powered down.
