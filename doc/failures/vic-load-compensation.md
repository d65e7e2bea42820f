# vic main loops compensated at the gate node

We first compensated OTA1 and OTA2 with a capacitor on gp and gn and an RC inside the OTA cell.

- The main loop gain carries gm(T1) R_S times 2, which runs from about 1.4 at 0.05 V to 15 at 0.9 V, so the crossover moved 11 times over the input range.
- Holding the main loop at 2 to 3 MHz at 0.9 V needed 20 pF or more on gp with a 30 uS OTA, and the same cell serves the attenuator loop, which must be faster.
- With smaller caps the main loop crossed at 20 to 47 MHz, above the attenuator loop, and the stability bench showed negative margins at 0.5 and 0.9 V (tt).

Fix: Miller RC from gp to node A, gn to node B, ga1 to X1 and ga2 to X2 in vic_core. The loop speed becomes 2 gm/C_M, independent of I_d.
The nulling resistor must exceed 1/gm of T1 at 1 uA (37 kOhm at tt, 47 kOhm at ff_hot) and 2 gm(OTA) R_Z must stay below 1, so the OTA gm is 5 uS (0.33 uA tail). R_Z is 42 kOhm.
