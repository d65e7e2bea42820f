stability of the four vic loops with integrator load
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

* CONVERTER WITH LOOP-BREAK PROBES
* each probe is a 0 V source from the OTA output to the gate net and a current source into the gate net
xcore en vinp vinn gp gn gno ga1 ga2 x1 x2 va vb m1 m2 vl vh vcp vcn vdd 0 vic_core
xota1 x1 vinp gpo ib_n2 vdd 0 ota_n
xaux1 m1 va ga1o ib_n1 vdd 0 ota_n
xota2 x2 vinn gnoo ib_p2 vdd 0 ota_p
xaux2 m2 vb ga2o ib_p1 vdd 0 ota_p
vprobe_mn gp gpo dc 0 ac 0
iprobe_mn 0 gp dc 0 ac 0
vprobe_an ga1 ga1o dc 0 ac 0
iprobe_an 0 ga1 dc 0 ac 0
vprobe_mp gno gnoo dc 0 ac 0
iprobe_mp 0 gno dc 0 ac 0
vprobe_ap ga2 ga2o dc 0 ac 0
iprobe_ap 0 ga2 dc 0 ac 0

* INTEGRATOR IN ITS CHARGING STATE
xint gp gn vcps vdd 0 vcns ramp en vpre vdd 0 integrator
vramps ramps 0 0.375
rramp ramps ramp 1k

* WINDOW TAPS
vrefs vrefs 0 0.5
rref vrefs vref 1k
xwindow vref vh vl vpre 0 window_ref

* R_S REPLICA
* an equal rppd with the voltages of va and vb gives the current in R_S at the corner
brsa rsa 0 v=v(va)
brsb rsb 0 v=v(vb)
vrsmeter rsa rsa2 0
xrsreplica rsa2 rsb 0 rppd w=1u l=96u b=0

.control
set num_threads=1
set pm_mn = 180
set pm_an = 180
set pm_mp = 180
set pm_ap = 180
set miss_mn = 0
set miss_an = 0
set miss_mp = 0
set miss_ap = 0
foreach n 1 2 3
  if $n = 1
    set input = "0p05"
    alter vinps dc = 0.625
    alter vinns dc = 0.575
  end
  if $n = 2
    set input = "0p5"
    alter vinps dc = 0.85
    alter vinns dc = 0.35
  end
  if $n = 3
    set input = "0p9"
    alter vinps dc = 1.05
    alter vinns dc = 0.15
  end
  op
  if $n > 1
    let idua = i(vrsmeter)*1e6
    echo "i_d_ua_$input = $&idua"
  end
  if $n = 3
    echo "v_a_0p9 = $&v(va)"
    echo "v_b_0p9 = $&v(vb)"
    echo "x1_0p9 = $&v(x1)"
    echo "x2_0p9 = $&v(x2)"
    echo "v12_0p9 = $&v(xcore.v12)"
  end
  foreach m 1 2 3 4
    if $m = 1
      set loop = mn
      set gate = gp
      set label = main_n
    end
    if $m = 2
      set loop = an
      set gate = ga1
      set label = aux_n
    end
    if $m = 3
      set loop = mp
      set gate = gno
      set label = main_p
    end
    if $m = 4
      set loop = ap
      set gate = ga2
      set label = aux_p
    end
    alter vprobe_$loop acmag = 1
    ac dec 40 1k 2G
    let vx1 = v($gate)
    let ix1 = i(vprobe_$loop)
    set first = $curplot
    alter vprobe_$loop acmag = 0
    alter iprobe_$loop acmag = 1
    ac dec 40 1k 2G
    alter iprobe_$loop acmag = 0
    let vx2 = v($gate)
    let ix2 = i(vprobe_$loop)
    let loopgain = -1/(1 - 1/(2*({$first}.ix1*vx2 - {$first}.vx1*ix2) + {$first}.vx1 + ix2))
    let gdb = db(loopgain)
    let gph = cph(loopgain)*180/pi
    let npts = length(gdb)
    let k = 1
    let ncross = 0
    let ndown = 0
    let fc = 0
    let pm = 0
    let fc2 = 0
    let ph2 = 0
    while k < npts
      if (gdb[k-1] >= 0 and gdb[k] < 0) or (gdb[k-1] < 0 and gdb[k] >= 0)
        let frac = gdb[k-1]/(gdb[k-1] - gdb[k])
        let fx = exp(ln(real(frequency[k-1])) + frac*(ln(real(frequency[k])) - ln(real(frequency[k-1]))))
        let px = 180 + gph[k-1] + frac*(gph[k] - gph[k-1])
        if ndown = 0 and gdb[k] < 0
          let fc = fx
          let pm = px
          let ndown = 1
        else
          let fc2 = fx
          let ph2 = px
        end
        let ncross = ncross + 1
      end
      let k = k + 1
    end
    let dcgain = gdb[0]
    echo "dc_gain_{$label}_{$input}_db = $&dcgain"
    echo "crossings_{$label}_{$input} = $&ncross"
    if ndown = 0
      echo "no crossover in {$label} at {$input}, loop gain $&dcgain dB, no margin printed"
      set miss_$loop = 1
      let pm = 1000
    else
      let fcmhz = fc/1e6
      echo "fc_{$label}_{$input}_mhz = $&fcmhz"
      echo "pm_{$label}_{$input}_deg = $&pm"
      if ncross > 1
        let fc2mhz = fc2/1e6
        echo "fc2_{$label}_{$input}_mhz = $&fc2mhz"
        echo "pm2_{$label}_{$input}_deg = $&ph2"
      end
    end
    if $m = 1
      if pm < $pm_mn
        set pm_mn = "$&pm"
      end
    end
    if $m = 2
      if pm < $pm_an
        set pm_an = "$&pm"
      end
    end
    if $m = 3
      if pm < $pm_mp
        set pm_mp = "$&pm"
      end
    end
    if $m = 4
      if pm < $pm_ap
        set pm_ap = "$&pm"
      end
    end
  end
end
* a loop without a crossover at one input gets no lowest margin, so its row has no value
if $miss_mn = 0
  echo "pm_main_n_deg = $pm_mn"
end
if $miss_an = 0
  echo "pm_aux_n_deg = $pm_an"
end
if $miss_mp = 0
  echo "pm_main_p_deg = $pm_mp"
end
if $miss_ap = 0
  echo "pm_aux_p_deg = $pm_ap"
end
.endc
.end
