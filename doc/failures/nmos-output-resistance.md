# Five-transistor OTAs lost their gain to the NMOS devices

We first replaced both converter OTAs with five-transistor cells: an NMOS pair with a PMOS mirror for ota_n (inputs up to vdd through the body effect) and a PMOS pair with an NMOS mirror for ota_p.

- The converter showed OTA input errors of 5 to 31 mV (op of the converter with bias, tt and ff_hot), and ota_p alone moved its input offset by 40 mV for 0.2 to 0.4 V at its output (ff_hot).
- Cause: sg13_lv_nmos in weak inversion has an Early voltage of only 1 to 4 V between 0.2 and 0.4 V of V_DS, for L from 1 to 20 um (diode-fed device at 1.25 uA, all three corners). The PMOS loses under 1% over the same range. Any NMOS whose V_DS follows the output sets the gain near 15 to 30.
- At tt the ota_n pair also lost its V_DS at the rail, as its PMOS diode needs as much V_SG as the pair has V_GS.
- Fix: ota_n is a folded cascode with a cascoded NMOS mirror. ota_p is a folded cascode whose NMOS devices sit behind cascodes and whose output is pulled up by a plain PMOS mirror. ota_p drives gno, and an NMOS follower in vic_core shifts it down to gn, which sits at 55 mV at ff_hot where no OTA output keeps its gain.
- Check: vic_offset prints OTA input errors of at most 2 mV at every corner and a nonlinearity of 0.06% of full scale at ff_hot.
