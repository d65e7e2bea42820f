# Upper converter held x1 at vdd at ff_hot

At ff_hot and 0.9 V the first converter settled with x1 at 1.319 V and I_d at 36.6 uA, in the operating point and from enable (stability and midcode benches, ff_hot).

- Cause: the cascode-gate replica of ota_n put 1 uA through a 100 kOhm rppd for 0.1 V of folding headroom. The main OTAs had since moved to 3 uA, so the resistor dropped 0.39 V at ff_hot, pcasc sat at 0.375 V and the folding nodes at 0.83 V.
- With x1 at vdd the tail sat at 0.828 V, so the input pair had 2 mV of V_DS and no gain. The main loop could not pull T1 back, and the attenuator loop stayed at its rail.
- Fix: the cascode gates come from a PMOS diode at five times the current density of the cascodes, with no resistor. The folding sources keep 2 to 3 V_T at every corner and current, and the pair keeps 0.3 V of V_DS with its inputs at vdd.
- Check: vic_recovery starts with x1 held at vdd. At ff_hot the converter returns to 896.6 mV across 2 (va - vb) at 0.9 V in 2.16 us, with x1 0.4 mV above vinp, and at ff, 105 C, 1.08 V in 5.45 us. The stability bench at ff_hot prints I_d 19.83 uA at 0.9 V against 36.6 uA before. The slow return at tt and ss_cold is the start-up problem of its own note.
