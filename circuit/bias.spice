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
xon1 ib_n1 nb vss vss sg13_lv_nmos w=8.4u l=2u ng=3 $ 3 uA for aux1, three copies of xm1, attenuator loop above the main crossover
xon2 ib_n2 nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA for OTA1, copy of xm1
xop1 ib_p1 nb vss vss sg13_lv_nmos w=8.4u l=2u ng=3 $ 3 uA for aux2, three copies of xm1, attenuator loop above the main crossover
xop2 ib_p2 nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA for OTA2, copy of xm1
xohi ib_hi nb vss vss sg13_lv_nmos w=22.4u l=2u ng=8 $ 8 uA, eight fingers of xm1
xolo ib_lo nb vss vss sg13_lv_nmos w=22.4u l=2u ng=8 $ 8 uA, eight fingers of xm1

* CASCODE GATE LINES
* T3C and T4C copy T1C and T2C by gate voltage, so each driver rail is the converter's own
* cascode line. A replica sets the level, and a regulator holds the rail on it and sinks the gate
* charge that the drivers dump into vcps or sources what they draw from vcns. vcp and vcn hang
* on the rails through 20 kOhm and carry no current, so T1C and T3C (T2C and T4C) see one level.
* vdd - vcp = V_SG(T1C at 18 uA) + I R_C, a PTAT drop as T1 needs about 4 V_T
xcpn vcpr nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA, copy of xm1
xcpr vcpr vcpr rcp vdd sg13_lv_pmos w=2.67u l=0.5u ng=1 $ T1C replica, 0.375 uA/um as T1C at 18 uA
xcpres vdd rcp vss rppd w=0.5u l=400u b=0 $ V_SD of T1
* vcn = V_GS(T2C at 18 uA) + I R_C, with 0.11 V on T2 and T4 at full scale at tt, which leaves
* T4C as much room at VL at low current as a static level allows
xcnp vcnr pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ 1 uA, copy of xm3
xcnr vcnr vcnr rcn vss sg13_lv_nmos w=0.89u l=0.5u ng=1 $ T2C replica, 1.125 uA/um as T2C at 18 uA
xcnres rcn vss vss rppd w=0.5u l=235u b=0 $ V_DS of T2 at full scale, traded against T4C's room at VL

* UPPER LINE REGULATOR
* A PMOS pair, as the line sits 0.47 V above vss at ss_cold. The output sinks the dumped charge.
xrpt rpt pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ 1 uA tail, copy of xm3
xrpa rpy vcpr rpt vdd sg13_lv_pmos w=8u l=1u ng=2 $ deep weak inversion, 0.15 V of tail room at ss_cold
xrpb rpd vcps rpt vdd sg13_lv_pmos w=8u l=1u ng=2 $ pair half on the line
xrpm rpd rpd vss vss sg13_lv_nmos w=2u l=2u ng=1 $ mirror diode
xrpn rpy rpd vss vss sg13_lv_nmos w=2u l=2u ng=1 $ mirror output
xrpo vcps rpy vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ sinks the 5 uA load plus up to 3 uA of gate charge, gm puts the line pole near 4 MHz
xrpl vcps pb vdd vdd sg13_lv_pmos w=25u l=2u ng=5 $ 5 uA standing load, five copies of xm3
xrpz rpy rpz vss rppd w=0.5u l=40u b=0 $ about 20 kOhm, moves the Miller zero into the left half-plane
xrpc rpz vcps cap_cmim w=26u l=26u $ 1 pF Miller, loop near 1.5 MHz, below the line pole
xrpdec vcps vdd cap_cmim w=36u l=36u $ 2 pF beside the driver's own, halves the step of each dumped gate
xcpj vcps vcp vss rppd w=0.5u l=40u b=0 $ about 20 kOhm, keeps the driver steps off T1C
xrpoff rpy enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output off with en low

* LOWER LINE REGULATOR
* The line sits 0.38 V above vss at ff_hot and 0.6 V below vdd at ss_cold, so two matched PMOS
* followers lift both inputs onto an NMOS pair, whose PMOS load lets the output reach vdd.
xrnsa rna pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ 1 uA, copy of xm3
xrnfa vss vcnr rna vdd sg13_lv_pmos w=4u l=1u ng=1 $ lifts the replica level
xrnsb rnb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ 1 uA, copy of xm3
xrnfb vss vcns rnb vdd sg13_lv_pmos w=4u l=1u ng=1 $ lifts the line, matched to xrnfa
xrnt rnt nb vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA tail, copy of xm1
xrna rny rna rnt vss sg13_lv_nmos w=4u l=1u ng=1 $ pair half on the replica
xrnb rnd rnb rnt vss sg13_lv_nmos w=4u l=1u ng=1 $ pair half on the line
xrnm rnd rnd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror diode
xrnn rny rnd vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror output
xrno vcns rny vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ sources the 3 uA load plus the gate charge, wide for rny room at ss_cold
xrnl vcns nb vss vss sg13_lv_nmos w=8.4u l=2u ng=3 $ 3 uA standing load, three copies of xm1
xrnz rny rnz vss rppd w=0.5u l=40u b=0 $ about 20 kOhm, as xrpz
xrnc rnz vcns cap_cmim w=26u l=26u $ 1 pF Miller
xrndec vcns vss cap_cmim w=36u l=36u $ 2 pF beside the driver's own
xcnj vcns vcn vss rppd w=0.5u l=40u b=0 $ about 20 kOhm, keeps the driver steps off T2C
xrnoff rny en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ output off with en low

* LINES OFF
xcpoff vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ vcp to vdd with en low
xcpsoff vcps en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ vcps to vdd with en low
xcnoff vcn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vcn to vss with en low
xcnsoff vcns enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ vcns to vss with en low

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
