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

.save v(nb) v(nc) v(pb) v(pc) v(pt) v(ibias) i(vvin) i(vtd)

.control
set num_threads=1
* 20 us: NC, the slowest line, is still 9 mV from its value at 8 us when hot
tran 5n 20u

meas tran nbv avg v(nb) from=18u to=20u > /dev/null
meas tran ncv avg v(nc) from=18u to=20u > /dev/null
meas tran pbv avg v(pb) from=18u to=20u > /dev/null
meas tran pcv avg v(pc) from=18u to=20u > /dev/null
meas tran ptv avg v(pt) from=18u to=20u > /dev/null
meas tran itail avg i(vtd) from=18u to=20u > /dev/null
meas tran ivin avg i(vvin) from=18u to=20u > /dev/null

let ibias_ua = (-ivin - itail) * 1e6
let itail_ua = itail * 1e6

* start-up: last time any line is more than 10 mV from its final value
let off = (abs(v(nb) - nbv) gt 0.01) + (abs(v(nc) - ncv) gt 0.01) + (abs(v(pb) - pbv) gt 0.01) + (abs(v(pc) - pcv) gt 0.01) + (abs(v(pt) - ptv) gt 0.01)
let late = (off gt 0) * time
let tstart_us = vecmax(late) * 1e6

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
