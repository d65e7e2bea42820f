# Converter start-up thrown off by the attenuator gate kick (partly fixed)

With every Miller capacitor shorted while en is low, the startup bench gave the first valid edge 7.07 us after enable at ss_cold (0.05 V), 2.08 us at tt and 1.95 us at ff_hot, against 2 us.

- Cause: at en the series gates join each gate, still on its off rail, to its nulling resistor and a Miller plate that sits on vinp. C_MA1 pulled ga1 from vdd to about 0.8 V and C_MA2 pushed ga2 up to about 0.4 V within 20 ns, before any OTA was biased. T_A1 then drove x1 up to 0.9 to 1.1 V, the divider carried m1 and v12 with it, and va and vb rose to 0.8 V.
- At ss_cold the ota_p pairs lose their tail above about 0.65 V at the inputs (a dc sweep of the cell with both inputs tied), so aux2 went dead and OTA2 could only pull gno up with its 0.23 uA of slew current into C_M2. The common mode then fell at about 0.2 V/us, overshot, and wandered for 6 us with OTA1 and OTA2 slewing in turn.
- Fix: while en is low the plate of C_MA1 on the ga1 side is held on vdd and that of C_MA2 on vss, the rails their gates wait on. At en nothing is shared, T_A1 and T_A2 start off, and the attenuator OTAs bring them in. The main Miller capacitors stay shorted, since their gates could not be held on the drain level without current through the window copies.
- Check: startup (`signoff sim` runs A_ca_startup_CORNER on ea662b8 with the fix) and vic_startup (A_ca_vic_startup_CORNER), figures in the attempts note for the converter start-up.
- Still open at ss_cold. The main loops at 0.05 V cross at only 0.27 to 0.57 MHz and the cascode lines take about 1.5 us to reach their level from the off rail, so the first valid edge comes later than 2 us.
