* Window comparator cell, one instance at VH and one at VL
.subckt comp inp inn out pwr ib vdd vss

* POWER CONTROL
xpwrp pwrb pwr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives five switches and the reset of rd
xpwrn pwrb pwr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic only

* BIAS
* Every tail is a copy of the ib diode in 2 um fingers at 0.5 um, ib 8 uA nominal.
xdiode ib ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 8 uA, its gm takes back the kick of the tail drains on ib in half the time
xtail1 td1 ib vdd vdd sg13_lv_pmos w=28u l=0.5u ng=14 $ 3.5:1, 29 uA at tt, 1 uA/um leaves 0.1 V of V_DS at VH at ss_cold
xtail2 td2 ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 1:1
xtail3 td3 ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 1:1
xtail4 td4 ib vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 $ 2:1, the converter slews the output
xsrc td5 ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 1:1, the current of one side of the converter
* switches at the tail drains, so the tail gates and ib never move
xsw1 cs1 pwrb td1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ 5 mV at 30 uA
xsw2 cs2 pwrb td2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ logic size, the later stages have ample room
xsw3 cs3 pwrb td3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsw2
xsw4 cs4 pwrb td4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsw2
xsw5 h pwrb td5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as xsw2
* tail drains tied to vdd while off, so no node floats between two off devices
xoff1 td1 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff2 td2 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff3 td3 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff4 td4 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff5 td5 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkeep cs1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ 0.2 uA keeps the pair conducting while off

* PREAMPLIFIER
* weak inversion at 15 uA a side, 6.4 um2 each for about 1 mV of offset
xpairp d1 inp cs1 vdd sg13_lv_pmos w=16u l=0.4u ng=4
xpairn d2 inn cs1 vdd sg13_lv_pmos w=16u l=0.4u ng=4
* rppd loads add no gate capacitance, 16 kOhm puts d near 0.23 V at tt and gives a gain of 4
xloadp d1 vss vss rppd w=0.5u l=31u b=0
xloadn d2 vss vss rppd w=0.5u l=31u b=0

* GAIN STAGES
* Small PMOS pairs on rhigh loads, gain about 2.5 each. A resistor-loaded node never rests
* far from its balance, so no stage has to slew back before the crossing.
xg2p e1 d1 cs2 vdd sg13_lv_pmos w=3u l=0.18u ng=1 $ 0.54 um2, this pair was the largest offset share at 2u/0.13u
xg2n e2 d2 cs2 vdd sg13_lv_pmos w=3u l=0.18u ng=1 $ as xg2p
xr2p e1 vss vss rhigh w=0.5u l=18u b=0
xr2n e2 vss vss rhigh w=0.5u l=18u b=0
xg3p f1 e1 cs3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg3n f2 e2 cs3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr3p f1 vss vss rhigh w=0.5u l=18u b=0
xr3n f2 vss vss rhigh w=0.5u l=18u b=0

* CONVERTER
* PMOS pair on an NMOS mirror, g2 high is the active level
xcvp g1 f2 cs4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcvn g2 f1 cs4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmird g1 g1 vss vss sg13_lv_nmos w=1u l=0.2u ng=1
xmiro g2 g1 vss vss sg13_lv_nmos w=1u l=0.2u ng=1
xholdg g2 rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ g2 low while off or not ready
* 4 fF of gate on g2 slows its edge, without it ngspice stopped inside channel trips
xcapg vss g2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* BALANCED STAGE
* A copy of the mirror diode against xsrc, a copy of its current, so h trips where g2
* balances at every corner. An inverter here tripped 3 mV early at ff_hot.
xcs h g2 vss vss sg13_lv_nmos w=1u l=0.2u ng=1 $ equal to xmird
* h high is the inactive level while off or not ready
xholdp h pwr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xholdr h ready vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* READY
* Ready rises only while pwr is high and ib carries current: a 1:1 copy of the diode
* charges rd against a keeper that is always on, so rd is low whenever ib is dead.
xrdsrc rd ib pwr vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ equal to xdiode, draws nothing while off
xrdrst rd pwrb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset while off
xrdkeep rd vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ long and narrow, well below the copy at ss_cold
xrdcap vss rd vss vss sg13_lv_nmos w=2u l=1u ng=1 $ gate capacitance, ready 8 ns after pwr at ss_cold
xrd1p rdb rd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ logic only
xrd1n rdb rd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only
xrd2p ready rdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ logic only
xrd2n ready rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only

* OUTPUT INVERTERS
xinv1p hb h vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ light load on h
xinv1n hb h vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ light load on h
xinv2p out hb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the latch input and 12 fF of route
xinv2n out hb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the latch input and 12 fF of route
.ends comp
