.subckt mux vinp vinn vcalp vcaln cal op on vdd vss

* CAL INVERTER
* drives four gate pairs, about 30 fF
xinvp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* MEASURED INPUTS, cal = 0
* 5 um each side gives about 31 kOhm at mid-rail at ss_cold, where both sides are weakest
xpn op calb vinp vss sg13_lv_nmos w=5u l=0.13u ng=2
xpp op cal vinp vdd sg13_lv_pmos w=5u l=0.13u ng=2
xnn on calb vinn vss sg13_lv_nmos w=5u l=0.13u ng=2
xnp on cal vinn vdd sg13_lv_pmos w=5u l=0.13u ng=2

* CALIBRATION INPUTS, cal = 1
* same gates as the measured path, so both paths load the inputs alike
xcpn op cal vcalp vss sg13_lv_nmos w=5u l=0.13u ng=2
xcpp op calb vcalp vdd sg13_lv_pmos w=5u l=0.13u ng=2
xcnn on cal vcaln vss sg13_lv_nmos w=5u l=0.13u ng=2
xcnp on calb vcaln vdd sg13_lv_pmos w=5u l=0.13u ng=2

* WIRING
* routes to the OTA gates in the vic
xcop op vss cparasitic c=20f
xcon on vss cparasitic c=20f
.ends mux
