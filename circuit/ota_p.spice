.subckt ota_p inp inn out ib vdd vss

* INPUT PAIR
* gm 5 uS at 0.33 uA, low enough that the Miller loops in vic_core keep their nulling zero below one
xpref ib ib vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 $ diode for the 1 uA from bias, gm/ID 16
xtail tail ib vdd vdd sg13_lv_pmos w=0.83u l=1u ng=1 $ 0.33 uA, a third of xpref
xinp da inp tail tail sg13_lv_pmos w=10u l=1u ng=2 $ 0.017 uA/um, deep weak inversion for tail room at 0.6 V input
xinn out inn tail tail sg13_lv_pmos w=10u l=1u ng=2 $ matched to xinp

* LOAD
* a plain mirror lets out reach 0.1 V, where T2 sits at 1 uA at ff_hot
xma da da vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ load mirror, short for a mirror pole above 20 MHz
xmb out da vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ matched to xma

xwout out vss cparasitic c=20f
.ends ota_p
