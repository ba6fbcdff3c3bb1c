cp: revdtc_cp with its bias at VG 0.15, 0.2, 0.3 V, vg, and as far from VIN; prints up and down currents, their mismatch, charge a cycle, supply current
.include ../circuits/revdtc_bias.spice
.include ../circuits/revdtc_cp.spice
.include ../circuits/revdtc_pass.spice
.include ibias_source.inc
.param vdd=1.8
.param vg=0.9

* PULSES, 200 ohm each copy, 100 ps edges
* 100-500 ns: UP and DN together for 1 ns a cycle (balanced)
* 600-800 ns: UP alone; 900-1100 ns: DN alone
* 1200-1800 ns: UP held on; 2000-2600 ns: DN held on
Vup upsrc 0 pwl(
+ 0n 0 99.95n 0 100.05n {vdd} 100.95n {vdd} 101.05n 0 199.95n 0 200.05n {vdd} 200.95n {vdd}
+ 201.05n 0 299.95n 0 300.05n {vdd} 300.95n {vdd} 301.05n 0 399.95n 0 400.05n {vdd} 400.95n {vdd}
+ 401.05n 0 499.95n 0 500.05n {vdd} 500.95n {vdd} 501.05n 0 599.95n 0 600.05n {vdd} 600.95n {vdd}
+ 601.05n 0 699.95n 0 700.05n {vdd} 700.95n {vdd} 701.05n 0 799.95n 0 800.05n {vdd} 800.95n {vdd}
+ 801.05n 0 1199.95n 0 1200.05n {vdd} 1799.95n {vdd} 1800.05n 0)
Vdnb dnbsrc 0 pwl(
+ 0n {vdd} 99.95n {vdd} 100.05n 0 100.95n 0 101.05n {vdd} 199.95n {vdd} 200.05n 0 200.95n 0
+ 201.05n {vdd} 299.95n {vdd} 300.05n 0 300.95n 0 301.05n {vdd} 399.95n {vdd} 400.05n 0 400.95n 0
+ 401.05n {vdd} 499.95n {vdd} 500.05n 0 500.95n 0 501.05n {vdd} 899.95n {vdd} 900.05n 0 900.95n 0
+ 901.05n {vdd} 999.95n {vdd} 1000.05n 0 1000.95n 0 1001.05n {vdd} 1099.95n {vdd} 1100.05n 0 1100.95n 0
+ 1101.05n {vdd} 1999.95n {vdd} 2000.05n 0 2599.95n 0 2600.05n {vdd})
* LOAD: each copy drives a pass cell, drains held at 1.2 V, on a supply of its own
Vpass vpass_src 0 {vdd}
Rpass vpass_src vpass 0.1
Vdrain vdrain_src 0 1.2
Rdrain vdrain_src vdrain 0.1

* COPY AT VG = 0.15 V
Vvin_lo vsrc_lo 0 {vdd}
Rvin_lo vsrc_lo vin_lo 0.5
Vcp_lo csrc_lo 0 {vdd}
Rcp_lo csrc_lo vcp_lo 0.5
Xib_lo vin_lo ib_lo bench_ibias
xb_lo vin_lo 0 ib_lo nb_lo nc_lo pb_lo pc_lo pt_lo revdtc_bias
XMtail_lo td_lo pt_lo vin_lo vin_lo sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd_lo td_lo 0 {vdd*2/3}
Rup_lo upsrc up_lo 200
Rdnb_lo dnbsrc dnb_lo 200
xc_lo vcp_lo 0 up_lo dnb_lo nb_lo nc_lo pb_lo pc_lo vgc_lo revdtc_cp
Vam_lo vgc_lo vg_lo 0
Xpass_lo vpass vg_lo vdrain revdtc_pass
Vvg_lo vgs_lo 0 0.15
Rh_lo vgs_lo vg_lo 1k
* COPY AT VG = 0.2 V
Vvin_l2 vsrc_l2 0 {vdd}
Rvin_l2 vsrc_l2 vin_l2 0.5
Vcp_l2 csrc_l2 0 {vdd}
Rcp_l2 csrc_l2 vcp_l2 0.5
Xib_l2 vin_l2 ib_l2 bench_ibias
xb_l2 vin_l2 0 ib_l2 nb_l2 nc_l2 pb_l2 pc_l2 pt_l2 revdtc_bias
XMtail_l2 td_l2 pt_l2 vin_l2 vin_l2 sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd_l2 td_l2 0 {vdd*2/3}
Rup_l2 upsrc up_l2 200
Rdnb_l2 dnbsrc dnb_l2 200
xc_l2 vcp_l2 0 up_l2 dnb_l2 nb_l2 nc_l2 pb_l2 pc_l2 vgc_l2 revdtc_cp
Vam_l2 vgc_l2 vg_l2 0
Xpass_l2 vpass vg_l2 vdrain revdtc_pass
Vvg_l2 vgs_l2 0 0.2
Rh_l2 vgs_l2 vg_l2 1k
* COPY AT VG = 0.3 V
Vvin_l3 vsrc_l3 0 {vdd}
Rvin_l3 vsrc_l3 vin_l3 0.5
Vcp_l3 csrc_l3 0 {vdd}
Rcp_l3 csrc_l3 vcp_l3 0.5
Xib_l3 vin_l3 ib_l3 bench_ibias
xb_l3 vin_l3 0 ib_l3 nb_l3 nc_l3 pb_l3 pc_l3 pt_l3 revdtc_bias
XMtail_l3 td_l3 pt_l3 vin_l3 vin_l3 sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd_l3 td_l3 0 {vdd*2/3}
Rup_l3 upsrc up_l3 200
Rdnb_l3 dnbsrc dnb_l3 200
xc_l3 vcp_l3 0 up_l3 dnb_l3 nb_l3 nc_l3 pb_l3 pc_l3 vgc_l3 revdtc_cp
Vam_l3 vgc_l3 vg_l3 0
Xpass_l3 vpass vg_l3 vdrain revdtc_pass
Vvg_l3 vgs_l3 0 0.3
Rh_l3 vgs_l3 vg_l3 1k
* COPY AT VG = vg
Vvin_mid vsrc_mid 0 {vdd}
Rvin_mid vsrc_mid vin_mid 0.5
Vcp_mid csrc_mid 0 {vdd}
Rcp_mid csrc_mid vcp_mid 0.5
Xib_mid vin_mid ib_mid bench_ibias
xb_mid vin_mid 0 ib_mid nb_mid nc_mid pb_mid pc_mid pt_mid revdtc_bias
XMtail_mid td_mid pt_mid vin_mid vin_mid sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd_mid td_mid 0 {vdd*2/3}
Rup_mid upsrc up_mid 200
Rdnb_mid dnbsrc dnb_mid 200
xc_mid vcp_mid 0 up_mid dnb_mid nb_mid nc_mid pb_mid pc_mid vgc_mid revdtc_cp
Vam_mid vgc_mid vg_mid 0
Xpass_mid vpass vg_mid vdrain revdtc_pass
Vvg_mid vgs_mid 0 {vg}
Rh_mid vgs_mid vg_mid 1k
* COPY AT VG = VIN-0.3 V
Vvin_h3 vsrc_h3 0 {vdd}
Rvin_h3 vsrc_h3 vin_h3 0.5
Vcp_h3 csrc_h3 0 {vdd}
Rcp_h3 csrc_h3 vcp_h3 0.5
Xib_h3 vin_h3 ib_h3 bench_ibias
xb_h3 vin_h3 0 ib_h3 nb_h3 nc_h3 pb_h3 pc_h3 pt_h3 revdtc_bias
XMtail_h3 td_h3 pt_h3 vin_h3 vin_h3 sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd_h3 td_h3 0 {vdd*2/3}
Rup_h3 upsrc up_h3 200
Rdnb_h3 dnbsrc dnb_h3 200
xc_h3 vcp_h3 0 up_h3 dnb_h3 nb_h3 nc_h3 pb_h3 pc_h3 vgc_h3 revdtc_cp
Vam_h3 vgc_h3 vg_h3 0
Xpass_h3 vpass vg_h3 vdrain revdtc_pass
Vvg_h3 vgs_h3 0 {vdd-0.3}
Rh_h3 vgs_h3 vg_h3 1k
* COPY AT VG = VIN-0.2 V
Vvin_h2 vsrc_h2 0 {vdd}
Rvin_h2 vsrc_h2 vin_h2 0.5
Vcp_h2 csrc_h2 0 {vdd}
Rcp_h2 csrc_h2 vcp_h2 0.5
Xib_h2 vin_h2 ib_h2 bench_ibias
xb_h2 vin_h2 0 ib_h2 nb_h2 nc_h2 pb_h2 pc_h2 pt_h2 revdtc_bias
XMtail_h2 td_h2 pt_h2 vin_h2 vin_h2 sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd_h2 td_h2 0 {vdd*2/3}
Rup_h2 upsrc up_h2 200
Rdnb_h2 dnbsrc dnb_h2 200
xc_h2 vcp_h2 0 up_h2 dnb_h2 nb_h2 nc_h2 pb_h2 pc_h2 vgc_h2 revdtc_cp
Vam_h2 vgc_h2 vg_h2 0
Xpass_h2 vpass vg_h2 vdrain revdtc_pass
Vvg_h2 vgs_h2 0 {vdd-0.2}
Rh_h2 vgs_h2 vg_h2 1k
* COPY AT VG = VIN-0.15 V
Vvin_hi vsrc_hi 0 {vdd}
Rvin_hi vsrc_hi vin_hi 0.5
Vcp_hi csrc_hi 0 {vdd}
Rcp_hi csrc_hi vcp_hi 0.5
Xib_hi vin_hi ib_hi bench_ibias
xb_hi vin_hi 0 ib_hi nb_hi nc_hi pb_hi pc_hi pt_hi revdtc_bias
XMtail_hi td_hi pt_hi vin_hi vin_hi sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd_hi td_hi 0 {vdd*2/3}
Rup_hi upsrc up_hi 200
Rdnb_hi dnbsrc dnb_hi 200
xc_hi vcp_hi 0 up_hi dnb_hi nb_hi nc_hi pb_hi pc_hi vgc_hi revdtc_cp
Vam_hi vgc_hi vg_hi 0
Xpass_hi vpass vg_hi vdrain revdtc_pass
Vvg_hi vgs_hi 0 {vdd-0.15}
Rh_hi vgs_hi vg_hi 1k
.save i(vam_lo) i(vcp_lo) i(vam_l2) i(vcp_l2) i(vam_l3) i(vcp_l3) i(vam_mid) i(vcp_mid) i(vam_h3) i(vcp_h3) i(vam_h2) i(vcp_h2) i(vam_hi) i(vcp_hi)

.control
set num_threads=1
tran 0.05n 2.6u 0 0.5n

meas tran qb_lo integ i(vam_lo) from=395n to=595n > /dev/null
meas tran qu_lo integ i(vam_lo) from=795n to=895n > /dev/null
meas tran qd_lo integ i(vam_lo) from=1095n to=1195n > /dev/null
meas tran iu_lo avg i(vam_lo) from=1600n to=1800n > /dev/null
meas tran id_lo avg i(vam_lo) from=2400n to=2600n > /dev/null
meas tran is_lo avg i(vcp_lo) from=395n to=595n > /dev/null
meas tran lk_lo avg i(vam_lo) from=20n to=95n > /dev/null
let i_up_lo = -iu_lo * 1e6
let i_dn_lo = id_lo * 1e6
let q_net_lo = qb_lo / 2 * 1e15
let mis_lo = 200 * abs(i_up_lo - i_dn_lo) / (i_up_lo + i_dn_lo)

meas tran qb_l2 integ i(vam_l2) from=395n to=595n > /dev/null
meas tran qu_l2 integ i(vam_l2) from=795n to=895n > /dev/null
meas tran qd_l2 integ i(vam_l2) from=1095n to=1195n > /dev/null
meas tran iu_l2 avg i(vam_l2) from=1600n to=1800n > /dev/null
meas tran id_l2 avg i(vam_l2) from=2400n to=2600n > /dev/null
meas tran is_l2 avg i(vcp_l2) from=395n to=595n > /dev/null
meas tran lk_l2 avg i(vam_l2) from=20n to=95n > /dev/null
let i_up_l2 = -iu_l2 * 1e6
let i_dn_l2 = id_l2 * 1e6
let q_net_l2 = qb_l2 / 2 * 1e15
let mis_l2 = 200 * abs(i_up_l2 - i_dn_l2) / (i_up_l2 + i_dn_l2)

meas tran qb_l3 integ i(vam_l3) from=395n to=595n > /dev/null
meas tran qu_l3 integ i(vam_l3) from=795n to=895n > /dev/null
meas tran qd_l3 integ i(vam_l3) from=1095n to=1195n > /dev/null
meas tran iu_l3 avg i(vam_l3) from=1600n to=1800n > /dev/null
meas tran id_l3 avg i(vam_l3) from=2400n to=2600n > /dev/null
meas tran is_l3 avg i(vcp_l3) from=395n to=595n > /dev/null
meas tran lk_l3 avg i(vam_l3) from=20n to=95n > /dev/null
let i_up_l3 = -iu_l3 * 1e6
let i_dn_l3 = id_l3 * 1e6
let q_net_l3 = qb_l3 / 2 * 1e15
let mis_l3 = 200 * abs(i_up_l3 - i_dn_l3) / (i_up_l3 + i_dn_l3)

meas tran qb_mid integ i(vam_mid) from=395n to=595n > /dev/null
meas tran qu_mid integ i(vam_mid) from=795n to=895n > /dev/null
meas tran qd_mid integ i(vam_mid) from=1095n to=1195n > /dev/null
meas tran iu_mid avg i(vam_mid) from=1600n to=1800n > /dev/null
meas tran id_mid avg i(vam_mid) from=2400n to=2600n > /dev/null
meas tran is_mid avg i(vcp_mid) from=395n to=595n > /dev/null
meas tran lk_mid avg i(vam_mid) from=20n to=95n > /dev/null
let i_up_mid = -iu_mid * 1e6
let i_dn_mid = id_mid * 1e6
let q_net_mid = qb_mid / 2 * 1e15
let mis_mid = 200 * abs(i_up_mid - i_dn_mid) / (i_up_mid + i_dn_mid)

meas tran qb_h3 integ i(vam_h3) from=395n to=595n > /dev/null
meas tran qu_h3 integ i(vam_h3) from=795n to=895n > /dev/null
meas tran qd_h3 integ i(vam_h3) from=1095n to=1195n > /dev/null
meas tran iu_h3 avg i(vam_h3) from=1600n to=1800n > /dev/null
meas tran id_h3 avg i(vam_h3) from=2400n to=2600n > /dev/null
meas tran is_h3 avg i(vcp_h3) from=395n to=595n > /dev/null
meas tran lk_h3 avg i(vam_h3) from=20n to=95n > /dev/null
let i_up_h3 = -iu_h3 * 1e6
let i_dn_h3 = id_h3 * 1e6
let q_net_h3 = qb_h3 / 2 * 1e15
let mis_h3 = 200 * abs(i_up_h3 - i_dn_h3) / (i_up_h3 + i_dn_h3)

meas tran qb_h2 integ i(vam_h2) from=395n to=595n > /dev/null
meas tran qu_h2 integ i(vam_h2) from=795n to=895n > /dev/null
meas tran qd_h2 integ i(vam_h2) from=1095n to=1195n > /dev/null
meas tran iu_h2 avg i(vam_h2) from=1600n to=1800n > /dev/null
meas tran id_h2 avg i(vam_h2) from=2400n to=2600n > /dev/null
meas tran is_h2 avg i(vcp_h2) from=395n to=595n > /dev/null
meas tran lk_h2 avg i(vam_h2) from=20n to=95n > /dev/null
let i_up_h2 = -iu_h2 * 1e6
let i_dn_h2 = id_h2 * 1e6
let q_net_h2 = qb_h2 / 2 * 1e15
let mis_h2 = 200 * abs(i_up_h2 - i_dn_h2) / (i_up_h2 + i_dn_h2)

meas tran qb_hi integ i(vam_hi) from=395n to=595n > /dev/null
meas tran qu_hi integ i(vam_hi) from=795n to=895n > /dev/null
meas tran qd_hi integ i(vam_hi) from=1095n to=1195n > /dev/null
meas tran iu_hi avg i(vam_hi) from=1600n to=1800n > /dev/null
meas tran id_hi avg i(vam_hi) from=2400n to=2600n > /dev/null
meas tran is_hi avg i(vcp_hi) from=395n to=595n > /dev/null
meas tran lk_hi avg i(vam_hi) from=20n to=95n > /dev/null
let i_up_hi = -iu_hi * 1e6
let i_dn_hi = id_hi * 1e6
let q_net_hi = qb_hi / 2 * 1e15
let mis_hi = 200 * abs(i_up_hi - i_dn_hi) / (i_up_hi + i_dn_hi)

let q_up = qu_mid * -1e15
let q_dn = qd_mid * 1e15
let i_avg = is_mid * -1e6
let mismatch = max(max(mis_l3, mis_mid), mis_h3)
* the row: mid-range and 0.2 V from either rail
let q_worst = max(max(abs(q_net_l2), abs(q_net_mid)), abs(q_net_h2))
let q_rail = max(abs(q_net_lo), abs(q_net_hi))
let i_leak = lk_mid * 1e9
let up_lo_pct = 100 * i_up_lo / i_up_mid
let dn_hi_pct = 100 * i_dn_hi / i_dn_mid

echo "i_up_ua = $&i_up_mid"
echo "i_dn_ua = $&i_dn_mid"
echo "mismatch_pct = $&mismatch"
echo "q_net_fc = $&q_worst"
echo "q_net_0p15_fc = $&q_rail"
echo "q_up_fc = $&q_up"
echo "q_dn_fc = $&q_dn"
echo "i_avg_ua = $&i_avg"
echo "i_vg_idle_na = $&i_leak"
echo "i_up_0p15_ua = $&i_up_lo"
echo "i_dn_vin_0p15_ua = $&i_dn_hi"
echo "up_0p15_pct = $&up_lo_pct"
echo "dn_vin_0p15_pct = $&dn_hi_pct"
echo "i_up_lo_ua = $&i_up_lo"
echo "i_dn_lo_ua = $&i_dn_lo"
echo "q_net_lo_fc = $&q_net_lo"
echo "i_up_l2_ua = $&i_up_l2"
echo "i_dn_l2_ua = $&i_dn_l2"
echo "q_net_l2_fc = $&q_net_l2"
echo "i_up_l3_ua = $&i_up_l3"
echo "i_dn_l3_ua = $&i_dn_l3"
echo "q_net_l3_fc = $&q_net_l3"
echo "i_up_mid_ua = $&i_up_mid"
echo "i_dn_mid_ua = $&i_dn_mid"
echo "q_net_mid_fc = $&q_net_mid"
echo "i_up_h3_ua = $&i_up_h3"
echo "i_dn_h3_ua = $&i_dn_h3"
echo "q_net_h3_fc = $&q_net_h3"
echo "i_up_h2_ua = $&i_up_h2"
echo "i_dn_h2_ua = $&i_dn_h2"
echo "q_net_h2_fc = $&q_net_h2"
echo "i_up_hi_ua = $&i_up_hi"
echo "i_dn_hi_ua = $&i_dn_hi"
echo "q_net_hi_fc = $&q_net_hi"
.endc
.end
