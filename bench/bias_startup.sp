bias start-up after an enable edge and after a slow supply ramp

* BIAS WITH ITS LOADS
* the four OTAs, the comparator diodes, and the cascode gates as kit devices
.subckt loaded en vcp vcps vcn vcns hib hid vdd vss
xbias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 hib ib_lo vdd vss bias
xota1 refn refn outn1 ib_n1 vdd vss ota_n
xaux1 refn refn outn2 ib_n2 vdd vss ota_n
xota2 refp refp outp1 ib_p1 vdd vss ota_p
xaux2 refp refp outp2 ib_p2 vdd vss ota_p
xrefn1 vdd refn vss rppd w=0.5u l=192u b=0
xrefn2 refn refp vss rppd w=0.5u l=192u b=0
xrefn3 refp vss vss rppd w=0.5u l=192u b=0
xdhi hid hid vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xdlo ib_lo ib_lo vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xt1c vss vcp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt2c vdd vcn vss vss sg13_lv_nmos w=16u l=0.5u ng=4
xt3c vss vcps vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt4c vdd vcns vss vss sg13_lv_nmos w=16u l=0.5u ng=4
.ends loaded

* ENABLE EDGE AT A FIXED SUPPLY
vvdde vdde 0 {vdd}
vene ene 0 pulse(0 {vdd} 1u 100p 100p 1 2)
rene ene en_e 1k
vhie hide hibe 0
xedge en_e vcp_e vcps_e vcn_e vcns_e hibe hide vdde 0 loaded

* SLOW SUPPLY RAMP WITH EN HIGH
vvddr vddr 0 pwl(0 0 100u {vdd})
renr vddr en_r 1k
vhir hidr hibr 0
xramp en_r vcp_r vcps_r vcn_r vcns_r hibr hidr vddr 0 loaded

.control
set num_threads=1
save i(vhie) i(vhir) v(vcp_e) v(vcn_e)
tran 10n 110u
let ie = i(vhie)
let ir = i(vhir)
let npts = length(ie)
let ife = ie[npts-1]
let ifr = ir[npts-1]
let te = 1u
let tr = 100u
let k = 0
while k < npts
  if time[k] > 1u
    if abs(ie[k] - ife) > 0.05*ife
      let te = time[k]
    end
  end
  if time[k] > 1u
    if abs(ir[k] - ifr) > 0.05*ifr
      let tr = time[k]
    end
  end
  let k = k + 1
end
let tsete = (te - 1u)*1e6
let tsetr = (tr - 100u)*1e6
if tsetr < 0
  let tsetr = 0
end
let tset = tsete
if tsetr > tsete
  let tset = tsetr
end
let ibua = ife*1e6
let ibrua = ifr*1e6
echo "t_settle_us = $&tset"
echo "t_settle_en_us = $&tsete"
echo "t_settle_ramp_us = $&tsetr"
echo "i_bias_ua = $&ibua"
echo "i_bias_ramp_ua = $&ibrua"
let vcpf = v(vcp_e)[npts-1]
let vcnf = v(vcn_e)[npts-1]
echo "vcp_v = $&vcpf"
echo "vcn_v = $&vcnf"
.endc
.end
