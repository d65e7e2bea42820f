.subckt ota_n inp inn out ib vdd vss

* BIAS
xpref ib ib vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 $ diode for the 1 uA from bias, gm/ID 16
xpnb nbias ib vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 $ 1 uA copy into the tail reference
xnnb nbias nbias vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ tail reference, gm/ID 20
xncb pcasc nbias vss vss sg13_lv_nmos w=2.8u l=2u ng=1 $ 1 uA sink of the cascode gate line
xpcr pcasc pcasc pcr vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ replica of the cascodes at 0.2 uA/um
xrcb vdd pcr vss rppd w=0.5u l=192u b=0 $ 0.1 V of V_SD for the folding sources, out reaches vdd - 0.2 V

* INPUT PAIR
* gm 5 uS at 0.33 uA, low enough that the Miller loops in vic_core keep their nulling zero below one
xtail tail nbias vss vss sg13_lv_nmos w=0.93u l=2u ng=1 $ 0.33 uA, a third of the reference
xinp fa inp tail vss sg13_lv_nmos w=10u l=1u ng=2 $ 0.017 uA/um, deep weak inversion down to 0.55 V input
xinn fb inn tail vss sg13_lv_nmos w=10u l=1u ng=2 $ matched to xinp

* FOLDED CASCODE
xsa fa ib vdd vdd sg13_lv_pmos w=1.7u l=1u ng=1 $ 0.68 uA, twice the tail for full slew both ways
xsb fb ib vdd vdd sg13_lv_pmos w=1.7u l=1u ng=1 $ matched to xsa
xca da pcasc fa vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 $ 0.5 uA at 0.2 uA/um, weak inversion for swing
xcb out pcasc fb vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 $ matched to xca
* cascoded load, out never goes below 0.55 V in the vic
xna da da dm vss sg13_lv_nmos w=1.4u l=1u ng=1 $ load cascode diode, 0.36 uA/um
xnb out da om vss sg13_lv_nmos w=1.4u l=1u ng=1 $ matched to xna
xma dm dm vss vss sg13_lv_nmos w=1.4u l=2u ng=1 $ load mirror
xmb om dm vss vss sg13_lv_nmos w=1.4u l=2u ng=1 $ matched to xma

xwout out vss cparasitic c=20f
.ends ota_n
