# Cascode-gate driver rails drifted with frequency

The first channel run at tt put vcps and vcns on 1 uA replica lines, as vcp and vcn are. During the run vcps rose from 0.56 V to 0.9 V and vcns fell from 0.5 V to 0.28 V. T4C then left T4 in triode, the discharge current fell to about 1 uA and the channel ran at a third of its frequency.

- Cause: every half-period one gate of each side falls to vcps and one rises to vcns. The falling gate dumps its charge into vcps and the rising gate draws its charge from vcns, so the rails carry an average current of 2 f C_gate V_swing, up to 3 uA at 9 MHz. The charge does not cancel between the ramp and dump cascodes, since the rising gate is charged from the other rail. A 1 uA replica cannot sink or source that.
- Fix: each driver rail is a source follower with 10 uA of bias, matched to a replica chain at the vcp or vcn level (bias block, DRIVER RAILS). The rails now hold within about 20 mV of vcp and vcn in the channel bench at tt.
- The first interface note in doc/blocks.md claimed that equal cascodes cancel the driver charge. It was wrong and is corrected.
