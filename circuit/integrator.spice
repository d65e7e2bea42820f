.subckt integrator gp gn g3c g3d g4c g4d ramp en vpre vdd vss

* UP SIDE
* copy of T1 in the vic, same w l ng
xt3 n3 gp vdd vdd sg13_lv_pmos w=48u l=1u ng=8
* ramp and dump cascodes equal, so the gate charge drawn from vcps returns each turn
xt3c ramp g3c n3 vdd sg13_lv_pmos w=48u l=0.5u ng=8
xt3d vss g3d n3 vdd sg13_lv_pmos w=48u l=0.5u ng=8

* DOWN SIDE
* copy of T2 in the vic, same w l ng
xt4 n4 gn vss vss sg13_lv_nmos w=16u l=1u ng=4
* ramp and dump cascodes equal, weak inversion keeps T4C plus T4 inside 0.275 V
xt4c ramp g4c n4 vss sg13_lv_nmos w=16u l=0.5u ng=4
xt4d vdd g4d n4 vss sg13_lv_nmos w=16u l=0.5u ng=4

* PRECHARGE
* small inverter, drives one switch gate only
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* minimum width and longer l for little ramp leakage, gate below both terminals when off
xpre ramp enb vpre vss sg13_lv_nmos w=0.3u l=0.5u ng=1

.ends integrator
