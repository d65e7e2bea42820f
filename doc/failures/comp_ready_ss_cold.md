# Comparator never became ready at ss_cold

In the first whole run the channel at ss_cold gave one falling edge of fout and then stayed in the charging state, with the ramp at vdd. The ready node of comp_hi stayed low while pwr_hi was high.

- Cause: ready rises when a copy of the ib diode current, taken from pwr, overcomes a keeper of about 1 uA. The copy was half of the diode. At ss_cold the bias block gives ib_hi only 2.6 uA, so the copy carried 1.3 uA and the keeper, stronger when cold, held the node.
- Fix: the copy is now 1:1 with the diode (circuit/comp.spice, READY).
- Check: the channel bench at ss_cold oscillates at 3.64 MHz (signoff sim), and at tt it still gives 4.948 MHz.
