* Window comparator cell, one instance at VH and one at VL
.subckt comp inp inn out pwr ib vdd vss

* POWER CONTROL
xpwrp pwrb pwr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives four switches and two holds
xpwrn pwrb pwr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic only

* BIAS
xdiode ib ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ ib 4 uA, the unit of every tail
xtail1 td1 ib vdd vdd sg13_lv_pmos w=28u l=0.5u ng=14 $ 7:1, 28 uA at tt, about 1 uA/um keeps V_DS,sat near 0.1 V
xtail2 td2 ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 2:1
xtail3 td3 ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 2:1
xtail4 td4 ib vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 2:1
* switches at the tail drains, so the tail gates and ib never move
xsw1 cs1 pwrb td1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ 5 mV at 30 uA
xsw2 cs2 pwrb td2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ room is ample after the first stage
xsw3 cs3 pwrb td3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw4 cs4 pwrb td4 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoff1 td1 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ tail drains to vdd while off
xoff2 td2 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff3 td3 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xoff4 td4 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkeep cs1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 $ 0.2 uA keeps the pair conducting while off

* PREAMPLIFIER
* weak inversion, area for 1 mV of offset
xpairp d1 inp cs1 vdd sg13_lv_pmos w=16u l=0.4u ng=4
xpairn d2 inn cs1 vdd sg13_lv_pmos w=16u l=0.4u ng=4
* resistor loads add no gate capacitance, gain gm R about 4
xloadp d1 vss vss rppd w=0.5u l=31u b=0
xloadn d2 vss vss rppd w=0.5u l=31u b=0

* GAIN STAGES
xg2p e1 d1 cs2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xg2n e2 d2 cs2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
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
xmird g1 g1 vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 $ mirror diode
xmiro g2 g1 vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 $ matched to xmird
xholdg g2 rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ g2 low while off or not ready

* BALANCED STAGE
* copy of the mirror diode against a copy of its current, so h trips where g2 balances
xcs h g2 vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1 $ equal to xmird
xsrc td5 ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ 1:1, the current of one side of the converter
xsw5 h pwrb td5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic-size switch
xoff5 td5 pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ ties td5 to vdd while off
* h high is the inactive level while off or not ready
xholdp h pwr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xholdr h ready vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* READY
* ready rises only while pwr is high and ib carries current, a 1:1 copy of the diode against a 1 uA keeper
xrdsrc rd ib pwr vdd sg13_lv_pmos w=4u l=0.5u ng=2
xrdrst rd pwrb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset while off
xrdkeep rd vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ always on, holds rd low whenever ib is dead
xrdcap vss rd vss vss sg13_lv_nmos w=2u l=1u ng=1 $ gate capacitance delays ready by a few ns
xrd1p rdb rd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ logic only
xrd1n rdb rd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only
xrd2p ready rdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ logic only
xrd2n ready rdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only

* OUTPUT INVERTERS
xinv1p hb h vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ light load on h
xinv1n hb h vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xinv2p out hb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives the latch input and 12 fF of route
xinv2n out hb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* WIRE LOAD
xwire out vss cparasitic c=12f $ route to the latch, about 60 um
.ends comp
