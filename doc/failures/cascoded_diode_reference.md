# Cascoded diode reference left its cascode in triode at ff_hot

The first integrator_leakage bench biased gn with a diode-connected copy of T2 and its
cascode, with the gate of T2 tied straight to the drain of T2C and vcns at 0.5 V. At ff_hot the
discharge current read 18.50 uA at VL and 18.94 uA at VH against 18 uA in the reference.

- Cause: at ff_hot gn sits at 0.216 V and the source of T2C at 0.190 V, so T2C had 26 mV of V_DS.
  T2 then ran at a lower V_DS than T4 (0.19 V against 0.23 to 0.26 V), and T4 copied 3 to 5% high.
- Fix: a 0.2 V shift in each diode connection (drain of the cascode 0.2 V beyond the mirror gate),
  which keeps the cascode saturated as V_A and V_B do in the vic. Discharge now reads 17.61 and
  18.05 uA at ff_hot.
- Lesson for the bias: a diode reference of this kind cannot work with vcns at 0.5 V at ff_hot.
