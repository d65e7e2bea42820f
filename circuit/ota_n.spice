.subckt ota_n inp inn out ib vdd vss

* BIAS
* The tail runs at 0.4 of ib, so gm stays near 5 uS on 1 uA (main loop) and 14 uS on 3 uA
* (attenuator loop), as the nulling resistors of vic_core require.
xref ib ib vdd vdd sg13_lv_pmos w=50u l=2u ng=10 $ diode for the bias sink, weak inversion
xpt nt ib vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ a fifth of ib into the tail diode
xnt nt nt vss vss sg13_lv_nmos w=1u l=4u ng=1 $ tail diode
* The cascode diodes run at 5 and 16 times the density of their cascodes, which leaves about 2 V_T
* on the folding sources and about 0.1 V on the load mirror at every temperature.
xpcs pc nt vss vss sg13_lv_nmos w=1u l=4u ng=1 $ a fifth of ib into the PMOS cascode diode
xpcr pc pc vdd vdd sg13_lv_pmos w=4.3u l=1u ng=1 $ ratio diode for the PMOS cascode gates
xpnc nc ib vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ a fifth of ib into the NMOS cascode diode
xncr nc nc vss vss sg13_lv_nmos w=0.7u l=3u ng=1 $ ratio diode for the NMOS cascode gates

* INPUT PAIR
xtail tail nt vss vss sg13_lv_nmos w=2u l=4u ng=1 $ 0.4 ib, above the folding current so fb can collapse
xinp fa inp tail vss sg13_lv_nmos w=24u l=4u ng=6 $ 96 um2 for 0.56 mV of pair offset, weak inversion
xinn fb inn tail vss sg13_lv_nmos w=24u l=4u ng=6 $ matched to xinp

* FOLDED CASCODE
xsa fa ib vdd vdd sg13_lv_pmos w=32u l=4u ng=8 $ about the tail current, 128 um2 for matching
xsb fb ib vdd vdd sg13_lv_pmos w=32u l=4u ng=8 $ matched to xsa
xca da pc fa vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ weak inversion, V_SD,sat near 3 V_T
xcb out pc fb vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matched to xca

* LOAD
* cascoded, as the NMOS output resistance is poor without, and small, as its pole is in the loops
xnac da nc na vss sg13_lv_nmos w=4u l=1u ng=1 $ load cascode
xnbc out nc nb vss sg13_lv_nmos w=4u l=1u ng=1 $ matched to xnac
xna na da vss vss sg13_lv_nmos w=2u l=12u ng=1 $ load mirror, 24 um2 in strong inversion
xnb nb da vss vss sg13_lv_nmos w=2u l=12u ng=1 $ matched to xna

* SLEW BOOST
* With inn far above inp the tail outruns its folding source and fb falls to the tail. The boost
* then pulls out down to about fb + |V_T|, near the gate voltage T1 needs, and is off at balance.
xbst vss fb out vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ off with fb above out in normal operation
* The tail is only just above the folding current, so the output slews with 2 I_fold - I_tail,
* about 50 nA at ss_cold. Two copies of ib add a bounded current once fa or fb collapses. An
* unbounded boost made the main loop a relaxation oscillator. With the inputs 30 mV below vdd at
* ss_cold the tail sits only 0.3 V below the folding nodes, so the detectors are wide enough to
* fire there. An operating point of the cell alone at ff_hot gives about 20 nA more output
* current at balance than with 1 um detectors, some 2.5 mV of input offset.
xsd ds ib vdd vdd sg13_lv_pmos w=30u l=2u ng=6 $ 0.6 ib for the pull-down
xdet bd fb ds vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ wide, so it fires with fb on the tail at 1.05 V inputs, ss_cold
xbd bd bd vss vss sg13_lv_nmos w=1u l=1u ng=1 $ mirror diode
xbs out bd vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 1:1 sink on out
xsu us ib vdd vdd sg13_lv_pmos w=30u l=2u ng=6 $ 0.6 ib for the pull-up
xbu out fa us vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ matched to xdet

xwout out vss cparasitic c=20f
.ends ota_n
