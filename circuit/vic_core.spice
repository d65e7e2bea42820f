.subckt vic_core en vinp vinn gp gn gno ga1 ga2 x1 x2 va vb m1 m2 iwl iwh vcp vcn vdd vss

* UPPER SIDE
xt1 nt1 gp vdd vdd sg13_lv_pmos w=48u l=1u ng=8 $ 0.375 uA/um at 18 uA, gm/ID 17, copied by T3
xt1c va vcp nt1 vdd sg13_lv_pmos w=48u l=0.5u ng=8 $ weak inversion, V_SD 0.14 V at 18 uA ss_cold
xrs va vb vss rppd w=1u l=96u b=0 $ R_S 25 kOhm, I_d = V_d / (2 R_S)

* LOWER SIDE
xt2c vb vcn nt2 vss sg13_lv_nmos w=16u l=0.5u ng=4 $ 1.1 uA/um at 18 uA, copied by T4C
xt2 nt2 gn vss vss sg13_lv_nmos w=16u l=1u ng=4 $ gm/ID 17 at 18 uA, copied by T4

* GATE FOLLOWER
* gn sits at 65 mV for 1 uA at ff_hot, where no OTA output keeps its gain, so OTA2 drives gno
* and an NMOS follower shifts it down by about 0.2 to 0.4 V
xfol vdd gno gn vss sg13_lv_nmos w=1u l=8u ng=1 $ narrow, V_GS above the 0.18 V floor of OTA2 at ff_hot
xfsink gn vcn fsink vss sg13_lv_nmos w=0.89u l=0.5u ng=1 $ copy of the vcn replica in bias, 1 uA
xrfsink fsink vss vss rppd w=0.5u l=235u b=0 $ copy of the vcn replica resistor

* UPPER ATTENUATOR
* x1 = 2 va - v12, so x1 follows vinp and va = (vinp + v12) / 2
xta1 x1 ga1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 $ 0.1 uA/um at 4.25 uA, weak inversion keeps gm at 30 mV of V_SD
xr2 x1 m1 vss rppd w=0.5u l=192u b=0 $ R2 100 kOhm
xr1 m1 v12 vss rppd w=0.5u l=192u b=0 $ R1, matched to R2
* a constant 2 uA beside the divider current keeps the gm of T_A1 within 2:1 over the input range
xka1 x1 vcn ka1 vss sg13_lv_nmos w=0.89u l=0.5u ng=1 $ copy of the vcn replica in bias, 1 uA
xrka1 ka1 vss vss rppd w=0.5u l=235u b=0 $ copy of the vcn replica resistor
xkb1 x1 vcn kb1 vss sg13_lv_nmos w=0.89u l=0.5u ng=1 $ copy of the vcn replica in bias, 1 uA
xrkb1 kb1 vss vss rppd w=0.5u l=235u b=0 $ copy of the vcn replica resistor

* LOWER ATTENUATOR
xta2 x2 ga2 vss vss sg13_lv_nmos w=2u l=1u ng=1 $ narrow, so ga2 stays above the 0.18 V floor of OTA2 at ff_hot
xr4 x2 m2 vss rppd w=0.5u l=192u b=0 $ R4 100 kOhm
xr3 m2 v12 vss rppd w=0.5u l=192u b=0 $ R3, matched to R4
* a constant 2 uA beside the divider current keeps the gm of T_A2 within 2:1 over the input range
xka2 x2 vcp ka2 vdd sg13_lv_pmos w=2.67u l=0.5u ng=1 $ copy of the vcp replica in bias, 1 uA
xrka2 vdd ka2 vss rppd w=0.5u l=400u b=0 $ copy of the vcp replica resistor
xkb2 x2 vcp kb2 vdd sg13_lv_pmos w=2.67u l=0.5u ng=1 $ copy of the vcp replica in bias, 1 uA
xrkb2 vdd kb2 vss rppd w=0.5u l=400u b=0 $ copy of the vcp replica resistor

* COMPENSATION
* Miller RC from each gate to the node that its transistor drives, so the loop speed is 2 gm/C_M
* whatever the gm of T1 or T2. Below the main crossover the attenuator loop also carries the main
* loop gain and a phase near -180 degrees, so the attenuator loops cross two to four times higher.
xrz1 gps z1 vss rppd w=1u l=160u b=0 $ R_Z 42 kOhm, above 1/gm of T1 at 1 uA, 2 gm(OTA) R_Z about 0.35
xcm1 z1 va cap_cmim w=32u l=32u $ 1.55 pF, main loop at 0.2 to 0.9 MHz with the 5 uS OTA
xrz2 gnos z2 vss rppd w=1u l=160u b=0 $ nulling resistor of the lower main loop
xcm2 z2 vb cap_cmim w=28u l=28u $ 1.18 pF, lower main loop at 0.3 to 1.1 MHz
xrza1 ga1s za1 vss rppd w=1u l=240u b=0 $ 63 kOhm, above 1/gm of T_A1, gm(OTA) R / 2 about 0.4
xcma1 za1 x1 cap_cmim w=25u l=25u $ 0.94 pF, attenuator loop at 0.6 to 2 MHz
xrza2 ga2s za2 vss rppd w=1u l=240u b=0 $ nulling resistor of the lower attenuator loop
xcma2 za2 x2 cap_cmim w=19u l=19u $ 0.55 pF, lower attenuator loop at 2 to 3.9 MHz

* WINDOW COPIES
xwl iwl gp vdd vdd sg13_lv_pmos w=2.29u l=1u ng=1 $ 1:21 copy of T1 into the VL tap, t_c = 0.12 R_T C / N is 3.5 ns against the drawn comparator's 3.9 ns loop delay at ss_cold and 3.0 ns against 3.0 ns at tt
xwh iwh gn vss vss sg13_lv_nmos w=0.76u l=1u ng=1 $ 1:21 copy of T2 from the VH tap

* ENABLE
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ logic only
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ logic only
xga1off ga1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ T_A1 off with en low
xgpoff gp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ T1, T3 and the copy off with en low
xgnoff gn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ T2, T4 and the copy off with en low
xgnooff gno enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ follower off with en low
xga2off ga2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ T_A2 off with en low

* PRECHARGE
* With en low every node of the two loops sits on vinp and the main Miller capacitors are shorted,
* so there is no common mode to slew at en. The OTA outputs are cut from their nulling resistors,
* which lets the gates stay on their off rails. T1C, T2C, T_A1, T_A2 and the sinks are off, so
* no current flows from vdd or from vinp.
* The attenuator Miller plates wait on the gate rails instead. A shorted C_MA1 pulled ga1 from vdd
* to about 0.8 V at en, before any OTA was biased, so T_A1 drove x1 and the whole common mode up by
* 0.2 to 0.4 V and the ota_p pairs left their input range at ss_cold. From the rail T_A1 and T_A2
* start off and their OTAs bring them in.
xsgpn gp en gps vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1 to 3 kOhm, small beside R_Z
xsgpp gp enb gps vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsgnon gno en gnos vss sg13_lv_nmos w=1u l=0.13u ng=1
xsgnop gno enb gnos vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsga1n ga1 en ga1s vss sg13_lv_nmos w=1u l=0.13u ng=1
xsga1p ga1 enb ga1s vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsga2n ga2 en ga2s vss sg13_lv_nmos w=1u l=0.13u ng=1
xsga2p ga2 enb ga2s vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpz1n z1 enb va vss sg13_lv_nmos w=1u l=0.13u ng=1
xpz1p z1 en va vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpz2n z2 enb vb vss sg13_lv_nmos w=1u l=0.13u ng=1
xpz2p z2 en vb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpza1 za1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ C_MA1 plate on the ga1 rail
xpza2 za2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ C_MA2 plate on the ga2 rail
xpvan va enb pre vss sg13_lv_nmos w=1u l=0.13u ng=1
xpvap va en pre vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpvbn vb enb pre vss sg13_lv_nmos w=1u l=0.13u ng=1
xpvbp vb en pre vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpx1n x1 enb pre vss sg13_lv_nmos w=1u l=0.13u ng=1
xpx1p x1 en pre vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpx2n x2 enb pre vss sg13_lv_nmos w=1u l=0.13u ng=1
xpx2p x2 en pre vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpinn pre enb vinp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ vinp, as vinn gave no better start at tt
xpinp pre en vinp vdd sg13_lv_pmos w=1u l=0.13u ng=1

* WIRE LOAD
xwgp gp vss cparasitic c=30f
xwgn gn vss cparasitic c=30f
xwiwl iwl vss cparasitic c=20f
xwiwh iwh vss cparasitic c=20f
.ends vic_core
