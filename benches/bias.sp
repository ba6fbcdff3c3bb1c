bias: power-up of revdtc_bias into the CP and a VDTC tail replica; prints the five lines, tail and bias currents, start-up time
.include ../circuits/revdtc_bias.spice
.include ../circuits/revdtc_cp.spice
.param vdd=1.8

* SUPPLY, 0 to vdd in 1 us
Vvin vsrc 0 pwl(0 0 1u {vdd})
Rvin vsrc vin 0.5

* BENCH REFERENCE, 1 uA from VIN, ramped with it
Ibias vin ibias pwl(0 0 1u 1u)
Ribias vin ibias 1G

xbias vin 0 ibias nb nc pb pc pt revdtc_bias

* CP AS LOAD, IDLE
Vup upsrc 0 0
Rup upsrc up 200
Rdnb vin dnb 200
xcp vin 0 up dnb nb nc pb pc vg revdtc_cp
Vvg vgsrc 0 0.9
Rvg vgsrc vg 1Meg

* VDTC TAIL REPLICA, drain held at 2/3 of VIN (1.2 V at 1.8 V)
XMtail td pt vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd td 0 pwl(0 0 1u {vdd*2/3})

.save @m.xbias.xmr.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[gm] @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vgs] @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vth] @m.xbias.xmts.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmts.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmts.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmts.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmts.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmts.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[gm] @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[vgs] @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[vth] @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[gm] @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[vgs] @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[vth] @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[gm] @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[vgs] @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[vth] @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[gm] @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[vgs] @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[vth]
.save v(nb) v(nc) v(pb) v(pc) v(pt) v(ibias) i(vvin) i(vtd)

.control
set num_threads=1
tran 5n 8u

meas tran nbv avg v(nb) from=6u to=8u
meas tran ncv avg v(nc) from=6u to=8u
meas tran pbv avg v(pb) from=6u to=8u
meas tran pcv avg v(pc) from=6u to=8u
meas tran ptv avg v(pt) from=6u to=8u
meas tran itail avg i(vtd) from=6u to=8u
meas tran ivin avg i(vvin) from=6u to=8u

let ibias_ua = (-ivin - itail) * 1e6
let itail_ua = itail * 1e6

* start-up: last time any line is more than 10 mV from its final value
let off = (abs(v(nb) - nbv) gt 0.01) + (abs(v(nc) - ncv) gt 0.01) + (abs(v(pb) - pbv) gt 0.01) + (abs(v(pc) - pcv) gt 0.01) + (abs(v(pt) - ptv) gt 0.01)
let late = (off gt 0) * time
let tstart_us = vecmax(late) * 1e6

let lst = length(time) - 1
let d_xmr_gm = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmr_id = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmr_vgs = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmr_vds = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmr_vdsat = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmr_vth = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmr_gmid = d_xmr_gm / d_xmr_id
echo "dbg xmr gmid=$&d_xmr_gmid gm=$&d_xmr_gm id=$&d_xmr_id vgs=$&d_xmr_vgs vds=$&d_xmr_vds vdsat=$&d_xmr_vdsat vth=$&d_xmr_vth"
let d_xmbs_gm = @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmbs_id = @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmbs_vgs = @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmbs_vds = @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmbs_vdsat = @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmbs_vth = @m.xbias.xmbs.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmbs_gmid = d_xmbs_gm / d_xmbs_id
echo "dbg xmbs gmid=$&d_xmbs_gmid gm=$&d_xmbs_gm id=$&d_xmbs_id vgs=$&d_xmbs_vgs vds=$&d_xmbs_vds vdsat=$&d_xmbs_vdsat vth=$&d_xmbs_vth"
let d_xmpb_gm = @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[gm][lst]
let d_xmpb_id = @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[id][lst]
let d_xmpb_vgs = @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vgs][lst]
let d_xmpb_vds = @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds][lst]
let d_xmpb_vdsat = @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat][lst]
let d_xmpb_vth = @m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vth][lst]
let d_xmpb_gmid = d_xmpb_gm / d_xmpb_id
echo "dbg xmpb gmid=$&d_xmpb_gmid gm=$&d_xmpb_gm id=$&d_xmpb_id vgs=$&d_xmpb_vgs vds=$&d_xmpb_vds vdsat=$&d_xmpb_vdsat vth=$&d_xmpb_vth"
let d_xmts_gm = @m.xbias.xmts.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmts_id = @m.xbias.xmts.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmts_vgs = @m.xbias.xmts.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmts_vds = @m.xbias.xmts.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmts_vdsat = @m.xbias.xmts.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmts_vth = @m.xbias.xmts.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmts_gmid = d_xmts_gm / d_xmts_id
echo "dbg xmts gmid=$&d_xmts_gmid gm=$&d_xmts_gm id=$&d_xmts_id vgs=$&d_xmts_vgs vds=$&d_xmts_vds vdsat=$&d_xmts_vdsat vth=$&d_xmts_vth"
let d_xmrc_gm = @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmrc_id = @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmrc_vgs = @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmrc_vds = @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmrc_vdsat = @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmrc_vth = @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmrc_gmid = d_xmrc_gm / d_xmrc_id
echo "dbg xmrc gmid=$&d_xmrc_gmid gm=$&d_xmrc_gm id=$&d_xmrc_id vgs=$&d_xmrc_vgs vds=$&d_xmrc_vds vdsat=$&d_xmrc_vdsat vth=$&d_xmrc_vth"
let d_xmpbc_gm = @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[gm][lst]
let d_xmpbc_id = @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[id][lst]
let d_xmpbc_vgs = @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[vgs][lst]
let d_xmpbc_vds = @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[vds][lst]
let d_xmpbc_vdsat = @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[vdsat][lst]
let d_xmpbc_vth = @m.xbias.xmpbc.msky130_fd_pr__pfet_01v8[vth][lst]
let d_xmpbc_gmid = d_xmpbc_gm / d_xmpbc_id
echo "dbg xmpbc gmid=$&d_xmpbc_gmid gm=$&d_xmpbc_gm id=$&d_xmpbc_id vgs=$&d_xmpbc_vgs vds=$&d_xmpbc_vds vdsat=$&d_xmpbc_vdsat vth=$&d_xmpbc_vth"
let d_xmbc_gm = @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmbc_id = @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmbc_vgs = @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmbc_vds = @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmbc_vdsat = @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmbc_vth = @m.xbias.xmbc.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmbc_gmid = d_xmbc_gm / d_xmbc_id
echo "dbg xmbc gmid=$&d_xmbc_gmid gm=$&d_xmbc_gm id=$&d_xmbc_id vgs=$&d_xmbc_vgs vds=$&d_xmbc_vds vdsat=$&d_xmbc_vdsat vth=$&d_xmbc_vth"
let d_xmtc_gm = @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmtc_id = @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmtc_vgs = @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmtc_vds = @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmtc_vdsat = @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmtc_vth = @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmtc_gmid = d_xmtc_gm / d_xmtc_id
echo "dbg xmtc gmid=$&d_xmtc_gmid gm=$&d_xmtc_gm id=$&d_xmtc_id vgs=$&d_xmtc_vgs vds=$&d_xmtc_vds vdsat=$&d_xmtc_vdsat vth=$&d_xmtc_vth"
let d_xmrw_gm = @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmrw_id = @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmrw_vgs = @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmrw_vds = @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmrw_vdsat = @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmrw_vth = @m.xbias.xmrw.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmrw_gmid = d_xmrw_gm / d_xmrw_id
echo "dbg xmrw gmid=$&d_xmrw_gmid gm=$&d_xmrw_gm id=$&d_xmrw_id vgs=$&d_xmrw_vgs vds=$&d_xmrw_vds vdsat=$&d_xmrw_vdsat vth=$&d_xmrw_vth"
let d_xmpbw_gm = @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[gm][lst]
let d_xmpbw_id = @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[id][lst]
let d_xmpbw_vgs = @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[vgs][lst]
let d_xmpbw_vds = @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[vds][lst]
let d_xmpbw_vdsat = @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[vdsat][lst]
let d_xmpbw_vth = @m.xbias.xmpbw.msky130_fd_pr__pfet_01v8[vth][lst]
let d_xmpbw_gmid = d_xmpbw_gm / d_xmpbw_id
echo "dbg xmpbw gmid=$&d_xmpbw_gmid gm=$&d_xmpbw_gm id=$&d_xmpbw_id vgs=$&d_xmpbw_vgs vds=$&d_xmpbw_vds vdsat=$&d_xmpbw_vdsat vth=$&d_xmpbw_vth"
let d_xmpcs_gm = @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmpcs_id = @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmpcs_vgs = @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmpcs_vds = @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmpcs_vdsat = @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmpcs_vth = @m.xbias.xmpcs.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmpcs_gmid = d_xmpcs_gm / d_xmpcs_id
echo "dbg xmpcs gmid=$&d_xmpcs_gmid gm=$&d_xmpcs_gm id=$&d_xmpcs_id vgs=$&d_xmpcs_vgs vds=$&d_xmpcs_vds vdsat=$&d_xmpcs_vdsat vth=$&d_xmpcs_vth"
let d_xmncd_gm = @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmncd_id = @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmncd_vgs = @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmncd_vds = @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmncd_vdsat = @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmncd_vth = @m.xbias.xmncd.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmncd_gmid = d_xmncd_gm / d_xmncd_id
echo "dbg xmncd gmid=$&d_xmncd_gmid gm=$&d_xmncd_gm id=$&d_xmncd_id vgs=$&d_xmncd_vgs vds=$&d_xmncd_vds vdsat=$&d_xmncd_vdsat vth=$&d_xmncd_vth"
let d_xmpcd_gm = @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[gm][lst]
let d_xmpcd_id = @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[id][lst]
let d_xmpcd_vgs = @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[vgs][lst]
let d_xmpcd_vds = @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[vds][lst]
let d_xmpcd_vdsat = @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[vdsat][lst]
let d_xmpcd_vth = @m.xbias.xmpcd.msky130_fd_pr__pfet_01v8[vth][lst]
let d_xmpcd_gmid = d_xmpcd_gm / d_xmpcd_id
echo "dbg xmpcd gmid=$&d_xmpcd_gmid gm=$&d_xmpcd_gm id=$&d_xmpcd_id vgs=$&d_xmpcd_vgs vds=$&d_xmpcd_vds vdsat=$&d_xmpcd_vdsat vth=$&d_xmpcd_vth"
let d_xmrf_gm = @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[gm][lst]
let d_xmrf_id = @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[id][lst]
let d_xmrf_vgs = @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[vgs][lst]
let d_xmrf_vds = @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[vds][lst]
let d_xmrf_vdsat = @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[vdsat][lst]
let d_xmrf_vth = @m.xbias.xmrf.msky130_fd_pr__nfet_01v8[vth][lst]
let d_xmrf_gmid = d_xmrf_gm / d_xmrf_id
echo "dbg xmrf gmid=$&d_xmrf_gmid gm=$&d_xmrf_gm id=$&d_xmrf_id vgs=$&d_xmrf_vgs vds=$&d_xmrf_vds vdsat=$&d_xmrf_vdsat vth=$&d_xmrf_vth"
echo "nb_v = $&nbv"
echo "nc_v = $&ncv"
echo "pb_v = $&pbv"
echo "pc_v = $&pcv"
echo "pt_v = $&ptv"
echo "i_tail_ua = $&itail_ua"
echo "i_bias_ua = $&ibias_ua"
echo "t_start_us = $&tstart_us"
.endc
.end
