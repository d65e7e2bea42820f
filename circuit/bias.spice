.subckt bias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd vss

* ENABLE INVERTER
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic only
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only

* BETA MULTIPLIER
* 1 uA a branch, I R_B = n V_T ln 8 with both NMOS in weak inversion
xm1 nb nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ gm/ID 20 at 1 uA, long for mirror accuracy
xm2 pb nb s2 vss sg13_lv_nmos w=22.4u l=2u ng=8 $ eight fingers of xm1, K = 8
xrb s2 vss vss rppd w=0.5u l=200u b=0 $ sets the core current
xm3 pb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ gm/ID 16 at 1 uA
xm4 nb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ copy of xm3

* START-UP
* su rises through a 0.1 uA pull-up while the core is off and pulls pb low
xsup su enb vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 $ weak pull-up, well below the 1 uA sense
xsun su nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ copy of xm1 holds su low once running
xsuk pb su vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ kick device, off with su near vss
xsue su enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ su low with en low

* SHUTDOWN
xoffp pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pb to vdd with en low
xoffn nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ nb to vss with en low

* OTA AND COMPARATOR CURRENTS
xon1 ib_n1 nb vss vss sg13_lv_nmos w=8.4u l=2u ng=3 $ 3 uA, three copies of xm1, main loop slew at start-up
xon2 ib_n2 nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA, copy of xm1
xop1 ib_p1 nb vss vss sg13_lv_nmos w=8.4u l=2u ng=3 $ 3 uA, three copies of xm1, main loop slew at start-up
xop2 ib_p2 nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA, copy of xm1
xohi ib_hi nb vss vss sg13_lv_nmos w=11.2u l=2u ng=4 $ 4 uA, four fingers of xm1
xolo ib_lo nb vss vss sg13_lv_nmos w=11.2u l=2u ng=4 $ 4 uA, four fingers of xm1

* CASCODE GATE LINES
* vdd - vcp = V_SG(T1C at 18 uA) + I R_C, a PTAT drop as T1 needs about 4 V_T
xcpn vcp nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA, copy of xm1
xcpr vcp vcp rcp vdd sg13_lv_pmos w=2.67u l=0.5u ng=1 $ T1C replica, 0.375 uA/um as T1C at 18 uA
xcpres vdd rcp vss rppd w=0.5u l=400u b=0 $ V_SD of T1
xcnp vcn pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ 1 uA, copy of xm3
xcnr vcn vcn rcn vss sg13_lv_nmos w=0.89u l=0.5u ng=1 $ T2C replica, 1.125 uA/um as T2C at 18 uA
xcnres rcn vss vss rppd w=0.5u l=400u b=0 $ V_DS of T2
xcpoff vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ vcp to vdd with en low
xcpsoff vcps en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ vcps to vdd with en low
xcnoff vcn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vcn to vss with en low
xcnsoff vcns enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vcns to vss with en low

* DRIVER RAILS
* The cascode-gate drivers dump gate charge into vcps and draw it from vcns at twice the output
* frequency, up to 3 uA. A replica line would move with frequency, so each rail is a source
* follower matched to a replica chain that carries the same level as vcp or vcn.
xfpres vdd rfp vss rppd w=0.5u l=400u b=0 $ V_SD of T1, as xcpres
xfpr vcpr vcpr rfp vdd sg13_lv_pmos w=2.67u l=0.5u ng=1 $ T1C replica, vcpr sits at the vcp level
xfpf vfg vfg vcpr vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ follower replica at 1 uA
xfpsink vfg nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA, copy of xm1
xfpmain vss vfg vcps vdd sg13_lv_pmos w=20u l=0.5u ng=10 $ ten follower replicas, sinks the dumped charge
xfpload vcps pb vdd vdd sg13_lv_pmos w=50u l=2u ng=10 $ 10 uA, ten copies of xm3
xfpoff vfg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ follower off with en low
xfnp vgn pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ 1 uA, copy of xm3
xfnf vgn vgn vcnr vss sg13_lv_nmos w=1u l=0.5u ng=1 $ follower replica at 1 uA
xfnr vcnr vcnr rfn vss sg13_lv_nmos w=0.89u l=0.5u ng=1 $ T2C replica, vcnr sits at the vcn level
xfnres rfn vss vss rppd w=0.5u l=400u b=0 $ V_DS of T2, as xcnres
xfnmain vdd vgn vcns vss sg13_lv_nmos w=10u l=0.5u ng=10 $ ten follower replicas, sources the gate charge
xfnload vcns nb vss vss sg13_lv_nmos w=28u l=2u ng=10 $ 10 uA, ten copies of xm1
xfnoff vgn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ follower off with en low

* WIRE LOAD
xwcp vcp vss cparasitic c=20f
xwcn vcn vss cparasitic c=20f
xwcps vcps vss cparasitic c=20f
xwcns vcns vss cparasitic c=20f
xwn1 ib_n1 vss cparasitic c=10f
xwn2 ib_n2 vss cparasitic c=10f
xwp1 ib_p1 vss cparasitic c=10f
xwp2 ib_p2 vss cparasitic c=10f
xwhi ib_hi vss cparasitic c=20f
xwlo ib_lo vss cparasitic c=20f
.ends bias
