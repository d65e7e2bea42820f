# ota_p output could not reach gn at low input

The first ota_p was a folded cascode like ota_n, with its output between a PMOS mirror and an NMOS cascode.

- T2 (16u/1u) carries 1 uA at 0.05 V input with its gate near 0.2 V at tt and near 0.1 V at ff_hot.
- The folded output bottoms out near 0.2 to 0.26 V, so the lower main loop had 12 to 25 dB of DC loop gain at 0.05 V (stability bench, tt).

Fix: ota_p is a five-transistor OTA with a PMOS pair and an NMOS mirror. Its output reaches about 0.1 V, and its inputs need no folding since they stay between 0.15 and 0.65 V.
