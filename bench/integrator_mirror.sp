integrator mirror accuracy and ramp slopes, fed by the bias block

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src 0 {vdd}
ren en_src en 1k
vpres vpre_src 0 0.45
rpre vpre_src vpre 9k
xbias en vcp vcn vcps vcns ib_n1 ib_n2 ib_p1 ib_p2 ib_hi ib_lo vdd vss bias
* the OTA and comparator sinks run into vdd
vln1 vdd ib_n1 0
vln2 vdd ib_n2 0
vlp1 vdd ib_p1 0
vlp2 vdd ib_p2 0
vlhi vdd ib_hi 0
vllo vdd ib_lo 0

* ONE INPUT
* T1 and T2 references as in the vic, each held at its va or vb level by a bounded servo on its gate,
* with I_d = (V_d / 2) / R_S taken from a copy of R_S. Both carry I_d, so i2 repeats i1.
.subckt mirror_case vcp vcn vcps vcns en vpre vdd vss params: vd=0.5
vhalf half vss {vd/2}
xrs half rsb vss rppd w=1u l=96u b=0
vsense rsb vss 0
xt1 x1 gp vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xt1c va vcp x1 vdd sg13_lv_pmos w=48u l=0.5u ng=8
fid1 va vss vsense 1
vvat vat vss {0.6+vd/4}
* The small linear term keeps the servo's slope where tanh saturates. Without it the operating
* point with the extracted integrator at ff_hot stopped with gn on vss and T2 off.
bgp gp vss v={vdd/2+vdd/2*tanh(300*(v(va)-v(vat)))+0.05*(v(va)-v(vat))}
* the servo's only pole, so the loop settles in a few ns without stiffness
cva va vss 100p
xt2c vb vcn x2 vss sg13_lv_nmos w=16u l=0.5u ng=4
xt2 x2 gn vss vss sg13_lv_nmos w=16u l=1u ng=4
fid2 vdd vb vsense 1
vvbt vbt vss {0.6-vd/4}
bgn gn vss v={vdd/2+vdd/2*tanh(300*(v(vb)-v(vbt)))+0.05*(v(vb)-v(vbt))}
cvb vb vss 100p
* charging at VL and VH, with g3c and g4d on the rails, g3d at vdd and g4c at vss
xchl gp gn vcps vdd vss vcns rchl en vpre vdd vss integrator
vchl rchl vss 0.275
xchh gp gn vcps vdd vss vcns rchh en vpre vdd vss integrator
vchh rchh vss 0.475
* discharging at VL and VH, with g3d and g4c on the rails
xdnl gp gn vdd vcps vcns vss rdnl en vpre vdd vss integrator
vdnl rdnl vss 0.275
xdnh gp gn vdd vcps vcns vss rdnh en vpre vdd vss integrator
vdnh rdnh vss 0.475
* free ramps on the mid-code array, started outside the window
xup gp gn vcps vdd vss vcns rup en vpre vdd vss integrator
xcup rup vss vss vss vss vdd vdd vss trim_array
xdn gp gn vdd vcps vcns vss rdn en vpre vdd vss integrator
xcdn rdn vss vss vss vss vdd vdd vss trim_array
.ends mirror_case

xlow vcp vcn vcps vcns en vpre vdd vss mirror_case vd=0.05
xmid vcp vcn vcps vcns en vpre vdd vss mirror_case vd=0.5
xtop vcp vcn vcps vcns en vpre vdd vss mirror_case vd=0.9
.ic v(xlow.rup)=0.25 v(xmid.rup)=0.25 v(xtop.rup)=0.25
.ic v(xlow.rdn)=0.5 v(xmid.rdn)=0.5 v(xtop.rdn)=0.5
* the off bottom plates of the falling ramps start where a running ramp leaves them at VH
.ic v(xlow.xcdn.b0)=0.2 v(xlow.xcdn.b1)=0.2 v(xlow.xcdn.b2)=0.2 v(xlow.xcdn.b3)=0.2
.ic v(xmid.xcdn.b0)=0.2 v(xmid.xcdn.b1)=0.2 v(xmid.xcdn.b2)=0.2 v(xmid.xcdn.b3)=0.2
.ic v(xtop.xcdn.b0)=0.2 v(xtop.xcdn.b1)=0.2 v(xtop.xcdn.b2)=0.2 v(xtop.xcdn.b3)=0.2

.control
set num_threads=1
op
let vcp_v = v(vcp)
let vcps_v = v(vcps)
let vcn_v = v(vcn)
let vcns_v = v(vcns)
echo "vcp_v = $&vcp_v"
echo "vcps_v = $&vcps_v"
echo "vcn_v = $&vcn_v"
echo "vcns_v = $&vcns_v"
* LOW INPUT
let low_i1_ua = i(v.xlow.vsense)*1e6
let low_i3_vl_ua = i(v.xlow.vchl)*1e6
let low_i3_vh_ua = i(v.xlow.vchh)*1e6
let low_i4_vl_ua = -i(v.xlow.vdnl)*1e6
let low_i4_vh_ua = -i(v.xlow.vdnh)*1e6
let low_err3_vl_pct = 100*(low_i3_vl_ua/low_i1_ua-1)
let low_err3_vh_pct = 100*(low_i3_vh_ua/low_i1_ua-1)
let low_err4_vl_pct = 100*(low_i4_vl_ua/low_i1_ua-1)
let low_err4_vh_pct = 100*(low_i4_vh_ua/low_i1_ua-1)
let low_vsd_t1_v = v(vdd)-v(xlow.x1)
let low_vsd_t3_v = v(vdd)-v(xlow.xchh.n3)
let low_vds_t2_v = v(xlow.x2)
let low_vds_t4_v = v(xlow.xdnl.n4)
echo "low_i1_ua = $&low_i1_ua"
echo "low_i2_ua = $&low_i1_ua"
echo "low_i3_vl_ua = $&low_i3_vl_ua"
echo "low_i3_vh_ua = $&low_i3_vh_ua"
echo "low_i4_vl_ua = $&low_i4_vl_ua"
echo "low_i4_vh_ua = $&low_i4_vh_ua"
echo "low_err3_vl_pct = $&low_err3_vl_pct"
echo "low_err3_vh_pct = $&low_err3_vh_pct"
echo "low_err4_vl_pct = $&low_err4_vl_pct"
echo "low_err4_vh_pct = $&low_err4_vh_pct"
echo "low_vsd_t1_v = $&low_vsd_t1_v"
echo "low_vsd_t3_v = $&low_vsd_t3_v"
echo "low_vds_t2_v = $&low_vds_t2_v"
echo "low_vds_t4_v = $&low_vds_t4_v"
* MID INPUT
let mid_i1_ua = i(v.xmid.vsense)*1e6
let mid_i3_vl_ua = i(v.xmid.vchl)*1e6
let mid_i3_vh_ua = i(v.xmid.vchh)*1e6
let mid_i4_vl_ua = -i(v.xmid.vdnl)*1e6
let mid_i4_vh_ua = -i(v.xmid.vdnh)*1e6
let mid_err3_vl_pct = 100*(mid_i3_vl_ua/mid_i1_ua-1)
let mid_err3_vh_pct = 100*(mid_i3_vh_ua/mid_i1_ua-1)
let mid_err4_vl_pct = 100*(mid_i4_vl_ua/mid_i1_ua-1)
let mid_err4_vh_pct = 100*(mid_i4_vh_ua/mid_i1_ua-1)
let mid_vsd_t1_v = v(vdd)-v(xmid.x1)
let mid_vsd_t3_v = v(vdd)-v(xmid.xchh.n3)
let mid_vds_t2_v = v(xmid.x2)
let mid_vds_t4_v = v(xmid.xdnl.n4)
echo "mid_i1_ua = $&mid_i1_ua"
echo "mid_i2_ua = $&mid_i1_ua"
echo "mid_i3_vl_ua = $&mid_i3_vl_ua"
echo "mid_i3_vh_ua = $&mid_i3_vh_ua"
echo "mid_i4_vl_ua = $&mid_i4_vl_ua"
echo "mid_i4_vh_ua = $&mid_i4_vh_ua"
echo "mid_err3_vl_pct = $&mid_err3_vl_pct"
echo "mid_err3_vh_pct = $&mid_err3_vh_pct"
echo "mid_err4_vl_pct = $&mid_err4_vl_pct"
echo "mid_err4_vh_pct = $&mid_err4_vh_pct"
echo "mid_vsd_t1_v = $&mid_vsd_t1_v"
echo "mid_vsd_t3_v = $&mid_vsd_t3_v"
echo "mid_vds_t2_v = $&mid_vds_t2_v"
echo "mid_vds_t4_v = $&mid_vds_t4_v"
* TOP INPUT
let top_i1_ua = i(v.xtop.vsense)*1e6
let top_i3_vl_ua = i(v.xtop.vchl)*1e6
let top_i3_vh_ua = i(v.xtop.vchh)*1e6
let top_i4_vl_ua = -i(v.xtop.vdnl)*1e6
let top_i4_vh_ua = -i(v.xtop.vdnh)*1e6
let top_err3_vl_pct = 100*(top_i3_vl_ua/top_i1_ua-1)
let top_err3_vh_pct = 100*(top_i3_vh_ua/top_i1_ua-1)
let top_err4_vl_pct = 100*(top_i4_vl_ua/top_i1_ua-1)
let top_err4_vh_pct = 100*(top_i4_vh_ua/top_i1_ua-1)
let top_vsd_t1_v = v(vdd)-v(xtop.x1)
let top_vsd_t3_v = v(vdd)-v(xtop.xchh.n3)
let top_vds_t2_v = v(xtop.x2)
let top_vds_t4_v = v(xtop.xdnl.n4)
echo "top_i1_ua = $&top_i1_ua"
echo "top_i2_ua = $&top_i1_ua"
echo "top_i3_vl_ua = $&top_i3_vl_ua"
echo "top_i3_vh_ua = $&top_i3_vh_ua"
echo "top_i4_vl_ua = $&top_i4_vl_ua"
echo "top_i4_vh_ua = $&top_i4_vh_ua"
echo "top_err3_vl_pct = $&top_err3_vl_pct"
echo "top_err3_vh_pct = $&top_err3_vh_pct"
echo "top_err4_vl_pct = $&top_err4_vl_pct"
echo "top_err4_vh_pct = $&top_err4_vh_pct"
echo "top_vsd_t1_v = $&top_vsd_t1_v"
echo "top_vsd_t3_v = $&top_vsd_t3_v"
echo "top_vds_t2_v = $&top_vds_t2_v"
echo "top_vds_t4_v = $&top_vds_t4_v"
* WORST RATIO ERROR
let mirror_error_pct = 0
let mirror_error_pct = max(mirror_error_pct, abs(low_err3_vl_pct))
let mirror_error_pct = max(mirror_error_pct, abs(low_err3_vh_pct))
let mirror_error_pct = max(mirror_error_pct, abs(low_err4_vl_pct))
let mirror_error_pct = max(mirror_error_pct, abs(low_err4_vh_pct))
let mirror_error_pct = max(mirror_error_pct, abs(mid_err3_vl_pct))
let mirror_error_pct = max(mirror_error_pct, abs(mid_err3_vh_pct))
let mirror_error_pct = max(mirror_error_pct, abs(mid_err4_vl_pct))
let mirror_error_pct = max(mirror_error_pct, abs(mid_err4_vh_pct))
let mirror_error_pct = max(mirror_error_pct, abs(top_err3_vl_pct))
let mirror_error_pct = max(mirror_error_pct, abs(top_err3_vh_pct))
let mirror_error_pct = max(mirror_error_pct, abs(top_err4_vl_pct))
let mirror_error_pct = max(mirror_error_pct, abs(top_err4_vh_pct))
echo "mirror_error_pct = $&mirror_error_pct"
* RAMP SLOPES
tran 1n 2u
meas tran low_tu1 when v(xlow.rup)=0.275 rise=1
meas tran low_tu2 when v(xlow.rup)=0.475 rise=1
meas tran low_td1 when v(xlow.rdn)=0.475 fall=1
meas tran low_td2 when v(xlow.rdn)=0.275 fall=1
let low_slope_up_mv_per_ns = 0.2e-6/(low_tu2-low_tu1)
let low_slope_down_mv_per_ns = 0.2e-6/(low_td2-low_td1)
echo "low_slope_up_mv_per_ns = $&low_slope_up_mv_per_ns"
echo "low_slope_down_mv_per_ns = $&low_slope_down_mv_per_ns"
meas tran mid_tu1 when v(xmid.rup)=0.275 rise=1
meas tran mid_tu2 when v(xmid.rup)=0.475 rise=1
meas tran mid_td1 when v(xmid.rdn)=0.475 fall=1
meas tran mid_td2 when v(xmid.rdn)=0.275 fall=1
let mid_slope_up_mv_per_ns = 0.2e-6/(mid_tu2-mid_tu1)
let mid_slope_down_mv_per_ns = 0.2e-6/(mid_td2-mid_td1)
echo "mid_slope_up_mv_per_ns = $&mid_slope_up_mv_per_ns"
echo "mid_slope_down_mv_per_ns = $&mid_slope_down_mv_per_ns"
meas tran top_tu1 when v(xtop.rup)=0.275 rise=1
meas tran top_tu2 when v(xtop.rup)=0.475 rise=1
meas tran top_td1 when v(xtop.rdn)=0.475 fall=1
meas tran top_td2 when v(xtop.rdn)=0.275 fall=1
let top_slope_up_mv_per_ns = 0.2e-6/(top_tu2-top_tu1)
let top_slope_down_mv_per_ns = 0.2e-6/(top_td2-top_td1)
echo "top_slope_up_mv_per_ns = $&top_slope_up_mv_per_ns"
echo "top_slope_down_mv_per_ns = $&top_slope_down_mv_per_ns"
.endc
.end
