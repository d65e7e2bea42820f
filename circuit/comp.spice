* Window comparator cell, one instance at VH and one at VL
.subckt comp inp inn out pwr ib vdd vss

* POWER CONTROL
* drives the tail switch and the resets, about 5 um of gate
xpwrp pwrb pwr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpwrn pwrb pwr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIAS AND TAIL
* 4 uA diode from the bias block
xdiode ib ib vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1
* tail 7.5:1, 30 uA near weak inversion; the table gives 30 uA as fast as 40 or 60
xtail td ib vdd vdd sg13_lv_pmos w=45u l=0.3u ng=8
* switch at the tail drain, so the tail gate and ib never move
xtailsw cs pwrb td vdd sg13_lv_pmos w=16u l=0.13u ng=4
* ties td to vdd while off, otherwise it sits between two off devices when ib is dead
xtdoff td pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* always-on 0.2 uA keeps the pair, its loads and both copies conducting in every state
xkeep cs vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1

* INPUT PAIR
* 15 uA each in weak inversion, V_SG about 0.47 V at ss_cold
xpairp d1 inp cs vdd sg13_lv_pmos w=48u l=0.3u ng=8
xpairn d2 inn cs vdd sg13_lv_pmos w=48u l=0.3u ng=8
* diode loads, gain about 1.5 and a pole near 2 GHz
xloadp d1 d1 vss vss sg13_lv_nmos w=4u l=0.3u ng=2
xloadn d2 d2 vss vss sg13_lv_nmos w=4u l=0.3u ng=2

* CASCODE BIAS
* 1 uA from ib, stops with the bias block
xcnsrc vcn ib vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1
* long diode puts vcn near 0.62 V, copies sit at 0.2 V
xcndio vcn vcn vss vss sg13_lv_nmos w=0.3u l=8u ng=1
xcpsnk vcp vcn vss vss sg13_lv_nmos w=0.3u l=8u ng=1
* vcp about 0.6 V below vdd, mirror sources sit 0.15 V below vdd
xcpdio vcp vcp vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1

* DIFFERENCE CURRENT INTO E
* The copies of d1 and d2 see equal drain voltages through the cascodes, so their
* error is common and cancels. Without cascodes the offset moved by 4 mV per 0.1 V of x against e.
* 1:1 copies of the loads, 15 uA each
xsinkp m5 d2 vss vss sg13_lv_nmos w=4u l=0.3u ng=2
xsinkn m6 d1 vss vss sg13_lv_nmos w=4u l=0.3u ng=2
* cascodes, weak inversion, need only 0.1 V
xcascp e vcn m5 vss sg13_lv_nmos w=4u l=0.5u ng=2
xcascn x vcn m6 vss sg13_lv_nmos w=4u l=0.5u ng=2
* low-voltage cascode mirror, 15 uA
xmirp z2 x vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xsource z1 x vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xpcascp x vcp z2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xpcascn e vcp z1 vdd sg13_lv_pmos w=8u l=0.5u ng=2

* REPLICA
* Diode-connected copy of the gain unit holds e at its trip point at balance.
* Every unit below is built from 0.3/0.15 um fingers with 0.5 um of switch per finger,
* so all trip points agree and each node sits at the next trip point at balance.
xreplp e e vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
xrepln e e rn vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xreplsw rn ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* READY
* ready rises only while pwr is high and ib carries current.
* The copy is 1:1 with the diode, so it beats the keeper at ss_cold, where ib falls to 2.6 uA.
* The copy takes its source from pwr, so it draws nothing while the cell is off.
xrdsrc rd ib pwr vdd sg13_lv_pmos w=6u l=0.3u ng=1
* reset while off
xrdrst rd pwrb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* keeper, about 1 uA, holds rd low when ib is dead and lets go once rd is high
xrdkeep rd rdb vss vss sg13_lv_nmos w=0.15u l=10u ng=1
* minimum inverters, rd rises slowly and loads nothing else
xrd1p rdb rd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xrd1n rdb rd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* drives the preset, the replica switch and six stage switches, about 10 um of gate
xrd2p ready rdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xrd2n ready rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* e high is the inactive level; the replica is cut meanwhile, so nothing fights the preset
xpreset e ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* GAIN STAGES
* four input fingers on one diode-connected finger, gain about 3 each, balance at the trip point
xinv1p f e vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4
xinv1n f e s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xsw1 s1 ready vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* one finger of diode load per four input fingers
xld1p f f vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xld1n f f s2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xsw2 s2 ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* second stage equal to the first
xinv2p g f vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4
xinv2n g f s3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xsw3 s3 ready vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xld2p g g vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xld2n g g s4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xsw4 s4 ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* g high and h low while off or not ready; the pwr devices act at once on power-down
* minimum pulls, they only hold g and h against the cut stages
xgsetp g pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgsetr g ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xhrstp h pwrb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhrstr h rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT INVERTERS
* same fingers, so the trip of h matches g at balance
xinv3p h g vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4
xinv3n h g s5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xsw5 s5 ready vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* drives the latch input and 12 fF of route
xinv4p out h vdd vdd sg13_lv_pmos w=3.9u l=0.13u ng=13
xinv4n out h vss vss sg13_lv_nmos w=1.95u l=0.13u ng=13

* WIRE LOAD
* route to the latch, about 60 um
xwire out vss cparasitic c=12f
.ends comp
