# Trip points of the stages did not agree

With cascoded copies the offset was still -1.3 mV at tt and -3.8 mV at ff_hot.

- Cause: each node rests at the trip point of the stage that drives it, and the next stage trips where its own P/N ratio, length, width and source switch put it. The second inverter was 2u/1u at 0.13 um against 0.6u/0.3u at 0.2 um for the first, and the replica had a switch in its source that the inverter lacked. A mismatch of 50 mV at f is 1 mV at the input.
- Fix: every gain stage and the replica are built from the same 0.3/0.15 um finger, each NMOS with 0.5 um of switch per finger. The DC offset is then 0.5 mV at tt, 0.05 mV at ss_cold and 1.6 mV at ff_hot. Units of 0.6/0.3 on 0.3/0.15 loads failed the same way (12 mV at ff_hot) through the narrow-width shift of the threshold.
