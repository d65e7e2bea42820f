# A comparison in a let line became a file

The first integrator_leakage deck took the larger of two leakages with
`let i_leak_total_na = 1e9*(tot_l > tot_h ? tot_l : tot_h)`. The run printed a wrong total
and left a file named tot_h in its run folder.

- Cause: ngspice's control parser takes `>` as output redirection before it evaluates the expression.
- Fix: write the maximum without a comparison, `0.5*(a+b+abs(a-b))`.
- Check: i_leak_total_na now equals the larger sum of the printed leakages at tt, ss_cold and ff_hot.
