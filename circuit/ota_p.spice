.subckt ota_p inp inn out ib vdd vss

* BIAS
* The tail runs at 0.4 of ib, so gm stays near 5 uS on 1 uA (main loop) and 14 uS on 3 uA
* (attenuator loop), as the nulling resistors of vic_core require.
xref ib ib vdd vdd sg13_lv_pmos w=18u l=2u ng=3 $ diode for the bias sink
xpn nf ib vdd vdd sg13_lv_pmos w=6u l=2u ng=1 $ a third of ib into the folding diode
xnf nf nf vss vss sg13_lv_nmos w=12u l=12u ng=1 $ folding diode, equal to a folding sink
* The cascode diode runs at 16 times the density of the cascodes, which leaves about 0.15 V on the
* folding sinks, enough to saturate them in moderate inversion.
xpnc nc ib vdd vdd sg13_lv_pmos w=3u l=2u ng=1 $ a sixth of ib into the cascode diode
xncr nc nc vss vss sg13_lv_nmos w=1.25u l=2u ng=1 $ ratio diode for the cascode gates

* INPUT PAIR
* weak inversion keeps V_SG near 0.4 V, so the tail has room with the inputs at 0.59 V at ss_cold
xtail tail ib vdd vdd sg13_lv_pmos w=7.2u l=2u ng=1 $ 0.4 ib, above the folding current so fb can collapse
xinp fa inp tail tail sg13_lv_pmos w=32u l=1u ng=8 $ 32 um2 for 0.55 mV of pair offset
xinn fb inn tail tail sg13_lv_pmos w=32u l=1u ng=8 $ matched to xinp

* FOLDED CASCODE
xfa fa nf vss vss sg13_lv_nmos w=12u l=12u ng=1 $ equal to the tail, 144 um2 in moderate inversion
xfb fb nf vss vss sg13_lv_nmos w=12u l=12u ng=1 $ matched to xfa
xca da nc fa vss sg13_lv_nmos w=20u l=2u ng=4 $ weak inversion, V_DS,sat near 3 V_T
xcb out nc fb vss sg13_lv_nmos w=20u l=2u ng=4 $ matched to xca

* LOAD
* a plain PMOS mirror, whose output resistance holds without a cascode, lets out reach vdd - 0.15 V
xpa da da vdd vdd sg13_lv_pmos w=2u l=6u ng=1 $ load mirror, 12 um2, narrow as its pole is in the loops
xpb out da vdd vdd sg13_lv_pmos w=2u l=6u ng=1 $ matched to xpa

* SLEW BOOST
* With inn far below inp the tail outruns its folding sink and fb rises to the tail. The boost
* then pulls out up to about fb - V_GS and is off at balance, where fb sits below out.
xbst vdd fb out vss sg13_lv_nmos w=1u l=0.5u ng=1 $ off with fb below out in normal operation

xwout out vss cparasitic c=20f
.ends ota_p
