* NAND RS latch, cascode-gate drivers, comparator power and fout buffer
.subckt latch sb rb en g3c g3d g4c g4d pwr_hi pwr_lo fout vcps vcns vdd vss

* RS LATCH
* q = nand(sb, qb) is 1 while discharging; en low forces qb high and so the charging state.
* 3 um pulls and 4 um stacks, q and qb each drive the non-overlap pair and a power inverter.
xq1p q sb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xq2p q qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xq1n q sb nq vss sg13_lv_nmos w=3u l=0.13u ng=1
xq2n nq qb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xqb1p qb rb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xqb2p qb q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xqb3p qb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds qb only while en is low, off the loop path
xqb1n qb rb nqb1 vss sg13_lv_nmos w=4u l=0.13u ng=1
xqb2n nqb1 q nqb2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xqb3n nqb2 en vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* NON-OVERLAP PAIR
* a is 1 while g3d and g4c are off, b while g3c and g4d are off. The cross-coupled
* NORs never let both be 1, so the on cascode of a side turns on before the other turns off.
* 6 um series PMOS, so the rising edge of b, which turns g3c off, keeps up with the falling one.
xa1p a1 q vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xa2p a b a1 vdd sg13_lv_pmos w=6u l=0.13u ng=2
xa1n a q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xa2n a b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb1p b1 qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xb2p b a b1 vdd sg13_lv_pmos w=6u l=0.13u ng=2
xb1n b qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xb2n b a vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* PRE-DRIVERS
* na, nb drive the pull-ups and the NMOS pulls, about 40 fF each, 8 and 4 um in two fingers
xnap na a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnan na a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xnbp nb b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnbn nb b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* aa, bb drive the PMOS pulls to vcps and the g4 pull-downs, about 30 fF each
xaap aa na vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xaan aa na vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xbbp bb nb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xbbn bb nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* G3C DRIVER, OFF WITH B
* pull-up with full V_SG, 0.55 V on about 220 fF in 150 ps
x3cup g3c nb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
* PMOS pull to vcps is strong at the start of the fall, the NMOS finishes it
x3cdp vcps bb g3c vdd sg13_lv_pmos w=16u l=0.13u ng=4
x3cdn g3c nb vcps vss sg13_lv_nmos w=8u l=0.13u ng=2

* G3D DRIVER, OFF WITH A
x3dup g3d na vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
x3ddp vcps aa g3d vdd sg13_lv_pmos w=16u l=0.13u ng=4
x3ddn g3d na vcps vss sg13_lv_nmos w=8u l=0.13u ng=2

* G4C DRIVER, OFF WITH A
* NMOS pass to vcns keeps V_GS above 0.58 V; a PMOS would see only 0.5 V
x4cup vcns na g4c vss sg13_lv_nmos w=4u l=0.13u ng=1
* pull-down with full V_GS on about 60 fF
x4cdn g4c aa vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* G4D DRIVER, OFF WITH B
x4dup vcns nb g4d vss sg13_lv_nmos w=4u l=0.13u ng=1
x4ddn g4d bb vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* COMPARATOR POWER
* pwr_hi follows qb and pwr_lo follows q, so a comparator sleeps only after the latch has flipped.
* en low forces qb high, so comp_hi stays powered and wakes with the bias block.
xphnp phn qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic only, off the loop path
xphnn phn qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic only, off the loop path
* drives about 10 um of gate in the comparator and the route
xphp pwr_hi phn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xphn pwr_hi phn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xplnp pln q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xplnp2 pln en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xplnn1 pln q npl vss sg13_lv_nmos w=1u l=0.13u ng=1
xplnn2 npl en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xplp pwr_lo pln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpln pwr_lo pln vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* FOUT BUFFER
* small first stage keeps the load off q, second drives the flip-flop D and 30 fF
xf1p fn q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf1n fn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf2p fout fn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xf2n fout fn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* DECOUPLING
* about 2 pF each against the charge of the gate swings
xdecp vcps vdd cap_cmim w=36u l=36u
xdecn vcns vss cap_cmim w=36u l=36u

.ends latch
