* ENABLE HIGH FROM THE OPERATING POINT
* The latch is set to its charging state and the ramp inside the window, so the operating point
* has the converter settled and the first trip comes within one half-period.
vens ens 0 {vdd}
ren ens en 1k
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd} v(xdut.ramp)=0.375
