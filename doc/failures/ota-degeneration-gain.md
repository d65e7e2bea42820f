# Degenerated OTA pair lost its gain

To lower gm without lowering slew we split the OTA tail and put 540 kOhm between the sources (gm 3.5 uS at 2 uA a side).

- gm fell, but the output resistance of a simple mirror at 2 uA stayed near 5 MOhm, so the OTA gain fell to about 20.
- In the vic at 0.9 V (tt) X1 sat 73 mV above vinp and M1 87 mV above V_A, and I_d read 15.7 uA instead of 18.

Fix: no degeneration. The pair runs at 0.33 uA in deep weak inversion, which keeps the intrinsic gain, and ota_n got a cascoded load mirror. X1 is now within 0.5 mV of vinp at 0.9 V.
Cost: the slew rate of the main loops is about 0.33 uA over 0.8 pF.
