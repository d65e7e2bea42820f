recovery of the converter from a start with x1 forced to vdd
.include circuit/vic.spice
.param vcm=0.6 vd=0.9

* SUPPLY AND CONTROLS
vvdd vdd 0 {vdd}
vens ens 0 {vdd}
ren ens en 1k

* INPUTS
vinps vinps 0 {vcm+vd/2}
rinp vinps vinp 10k
vinns vinns 0 {vcm-vd/2}
rinn vinns vinn 10k

* BIAS WITH ITS COMPARATOR LOADS
xbias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd 0 bias
xdhi ib_hi ib_hi vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdlo ib_lo ib_lo vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* CONVERTER WITH INTEGRATOR AND WINDOW LOADS
xvic vinp vinn en gp gn vl vh vcp vcn ib_n1 ib_n2 ib_p1 ib_p2 vdd 0 vic
xint gp gn vcps vdd 0 vcns ramp en vpre vdd 0 integrator
vramps ramps 0 0.375
rramp ramps ramp 1k
vrefs vrefs 0 0.5
rref vrefs vref 1k
xwindow vref vh vl vpre 0 window_ref

* FALSE START
* the operating point is solved with x1 held at vdd, the state found in the first circuit
.ic v(xvic.x1)={vdd}

.control
set num_threads=1
save v(xvic.va) v(xvic.vb) v(xvic.x1) v(vinp)
tran 5n 15u
let ve = 2*(v(xvic.va) - v(xvic.vb))
let npts = length(ve)
let x1_start = v(xvic.x1)[0]
let vfin = ve[npts-1]
let k = 0
let trec = 0
while k < npts
  if abs(ve[k] - 0.9) > 0.009
    let trec = time[k]
  end
  let k = k + 1
end
let trec_us = trec*1e6
let vfin_mv = 1000*vfin
let x1_err_mv = 1000*(v(xvic.x1)[npts-1] - v(vinp)[npts-1])
echo "x1_start_v = $&x1_start"
echo "t_recover_us = $&trec_us"
echo "v_final_mv = $&vfin_mv"
echo "x1_error_mv = $&x1_err_mv"
.endc
.end
