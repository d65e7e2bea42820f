offset, gain and linearity of the converter alone, fed by the bias block
.include circuit/vic.spice
.param vcm=0.6

* SUPPLY AND CONTROLS
vvdd vdd 0 {vdd}
vens ens 0 {vdd}
ren ens en 1k

* INPUTS
vinps vinps 0 {vcm+0.025}
rinp vinps vinp 10k
vinns vinns 0 {vcm-0.025}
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

.control
set num_threads=1
* the voltage across R_S is I_d R_S, so 2 (va - vb) is the input the converter acts on
let vd = vector(8)
let ve = vector(8)
let vd[0] = 0.05
let vd[1] = 0.1
let vd[2] = 0.2
let vd[3] = 0.35
let vd[4] = 0.5
let vd[5] = 0.65
let vd[6] = 0.8
let vd[7] = 0.9
let e_ota1 = vector(1)
let e_aux1 = vector(1)
let e_ota2 = vector(1)
let e_aux2 = vector(1)
let k = 0
while k < 8
  let vp = 0.6 + vd[k]/2
  let vn = 0.6 - vd[k]/2
  alter vinps dc = vp
  alter vinns dc = vn
  op
  let vab = 2*(v(xvic.va) - v(xvic.vb))
  let ve[k] = vab
  if k = 4
    let e_ota1[0] = 1000*(v(xvic.x1) - v(vinp))
    let e_aux1[0] = 1000*(v(xvic.m1) - v(xvic.va))
    let e_ota2[0] = 1000*(v(xvic.x2) - v(vinn))
    let e_aux2[0] = 1000*(v(xvic.m2) - v(xvic.vb))
  end
  let k = k + 1
end
* LEAST-SQUARES LINE
let n = 8
let sx = n*mean(vd)
let sy = n*mean(ve)
let sxx = n*mean(vd*vd)
let sxy = n*mean(vd*ve)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icpt = (sy - slope*sx)/n
let res = ve - (slope*vd + icpt)
let nl = 100*vecmax(abs(res))/0.9
* offset referred to the input, and the error at the lowest input
let offset_mv = -1000*icpt/slope
let gain_err_pct = 100*(slope - 1)
let err_0p05_mv = 1000*(ve[0] - vd[0])
let err_0p9_mv = 1000*(ve[7] - vd[7])
echo "offset_mv = $&offset_mv"
echo "gain_error_pct = $&gain_err_pct"
echo "nonlinearity_pct_fs = $&nl"
echo "error_0p05_mv = $&err_0p05_mv"
echo "error_0p9_mv = $&err_0p9_mv"
* input errors of the four OTAs at 0.5 V, which add as ota1 - ota2 - 2 aux1 + 2 aux2
echo "ota1_error_mv = $&e_ota1"
echo "aux1_error_mv = $&e_aux1"
echo "ota2_error_mv = $&e_ota2"
echo "aux2_error_mv = $&e_aux2"
.endc
.end
