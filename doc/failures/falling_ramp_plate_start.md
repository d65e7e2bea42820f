# Falling test ramp read slow at ff_hot

In the integrator_mirror bench at ff_hot the free falling ramp on the mid-code array read 0.202 mV/ns at 0.05 V, 19% below the rising ramp (0.250 mV/ns), while the DC currents differed by 3 to 5%.

- Cause: the operating point left the floating bottom plates of the off units at 0 V with the ramp at 0.5 V. As the ramp fell to VL the plates went below vss, and at 105 C the off switches and their drain junctions conducted and added charge. In a running channel the plates sit about 0.2 V higher at VH and reach VL near 0 V.
- Fix: the falling ramps start with the off bottom plates at 0.2 V. The falling slopes at ff_hot are now 0.256, 2.564 and 4.635 mV/ns at 0.05, 0.5 and 0.9 V against rising slopes of 0.250, 2.568 and 4.629 mV/ns.
