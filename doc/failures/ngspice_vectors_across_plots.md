# Operating-point results lost between analyses

The window_shrink deck ran three op analyses (copy currents 0, 0.1 and 0.2 uA) and a transient,
and saved the first results with let. The run failed with 'RHS "vh0" invalid'.

- Cause: every analysis opens a new plot, and a vector made with let lives only in the plot that
  was current when it was made.
- Fix: move each result through a variable (`let tmp = v(vh)` then `set vh0 = $&tmp`) and make the
  vectors again in the last plot with `let vh0 = $vh0`.
- Check: window_shrink prints all figures at tt, ss_cold and ff_hot.
