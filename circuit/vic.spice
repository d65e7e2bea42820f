.subckt vic vinp vinn en gp gn iwl iwh vcp vcn ib_n1 ib_n2 ib_p1 ib_p2 vdd vss
xcore en vinp vinn gp gn gno ga1 ga2 x1 x2 va vb m1 m2 iwl iwh vcp vcn vdd vss vic_core
* the main OTAs take the 1 uA lines and the attenuator OTAs the 3 uA lines, so the attenuator loops run faster
xota1 x1 vinp gp ib_n2 vdd vss ota_n
xaux1 m1 va ga1 ib_n1 vdd vss ota_n
xota2 x2 vinn gno ib_p2 vdd vss ota_p
xaux2 m2 vb ga2 ib_p1 vdd vss ota_p
.ends vic
