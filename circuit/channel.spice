.subckt channel vinp vinn vcalp vcaln vref cal en trim0 trim1 trim2 trim3 trim4 fout vdd vss
* BIAS
xbias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd vss bias

* CONVERTER
xmux vinp vinn vcalp vcaln cal op on vdd vss mux
xvic op on en gp gn vl vh vcp vcn ib_n1 ib_n2 ib_p1 ib_p2 vdd vss vic

* WINDOW
xwindow vref vh vl vpre vss window_ref

* INTEGRATOR
xintegrator gp gn g3c g3d g4c g4d ramp en vpre vdd vss integrator
xtrim ramp trim0 trim1 trim2 trim3 trim4 vdd vss trim_array

* COMPARATORS AND LATCH
xhigh ramp vh sb pwr_hi ib_hi vdd vss comp
xlow vl ramp rb pwr_lo ib_lo vdd vss comp
xlatch sb rb en g3c g3d g4c g4d pwr_hi pwr_lo fout vcps vcns vdd vss latch
.ends channel
