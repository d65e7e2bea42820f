# Attenuator loop gain followed the divider current

T_A1 and T_A2 carry only the divider current, V_d/(2 (R1 + R2)), which runs from 0.125 to 2.25 uA.

- Their gm, and with it the attenuator loop gain, changed 18 times over the input range, so no single compensation held both ends.

Fix: two copies of the vcn replica branch of bias sink a constant 2 uA from X1, and two copies of the vcp branch source 2 uA into X2.
The gm of T_A1 and T_A2 now changes about 2 times. The attenuation is unchanged, since the aux loop fixes X1 from V_A and V12 whatever current T_A1 carries.
With the Miller compensation the attenuator crossover is 5.5 to 7.9 MHz over the inputs at tt.
