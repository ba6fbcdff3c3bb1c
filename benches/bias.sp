bias: power-up of revdtc_bias on the bench reference, into the charge pump and a VDTC tail replica; prints each line's current, the start-up time and the supply current
.include ../circuits/revdtc_bias.spice
.include ../circuits/revdtc_cp.spice
.include ibias_source.inc
.param vdd=1.8

* SUPPLY, 0 to vdd in 2 us, one source for the bias block, one for the pump
Vvin vsrc 0 pwl(0 0 2u {vdd})
Rvin vsrc vin 0.5
Vbias vin vinb 0
Vcp vin vincp 0

* BENCH REFERENCE, 1 uA mirrored from VIN
Xib vin ibsrc bench_ibias
Vib ibsrc ibias 0

xbias vinb 0 ibias nbb nc pbb pc pt revdtc_bias
* the NB and PB lines' currents, into and out of the pump's reference units
Vnb nbb nb 0
Vpb pb pbb 0

* CHARGE PUMP AS LOAD, IDLE: UP low, DNB high through the VDTC's 200 ohm
Rup up 0 200
Rdnb vin dnb 200
xcp vincp 0 up dnb nb nc pb pc vg revdtc_cp
Rvg vg vgsrc 1Meg
Evg vgsrc 0 vin 0 0.5

* VDTC TAIL, 8 units of the PT diode, drain held at 2/3 of VIN
XMtail td pt vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd td tdsrc 0
Etd tdsrc 0 vin 0 0.6667

* SENSE COPIES of the PC and NC diodes, gate load only: their currents are
* the two cascode legs' currents
XMspc spc pc vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vspc spc spcsrc 0
Espc spcsrc 0 pc 0 1
XMsnc snc nc sncx 0 sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsne sncx nc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vsnc sncsrc snc 0
Esnc sncsrc 0 nc 0 1

.save i(vnb) i(vpb) i(vtd) i(vspc) i(vsnc) i(vbias) i(vcp) i(vib) v(vin) v(nb) v(nc) v(pb) v(pc) v(pt) v(ibias)

.control
set num_threads=1
tran 5n 20u

let inb = i(vnb) * 1e6
let ipb = i(vpb) * 1e6
let itl = i(vtd) * 1e6
let ipc = i(vspc) * 1e6
let inc = i(vsnc) * 1e6
let isup = (i(vbias) + i(vcp) + i(vib)) * 1e6
meas tran inb_f avg inb from=18u to=20u > /dev/null
meas tran ipb_f avg ipb from=18u to=20u > /dev/null
meas tran itl_f avg itl from=18u to=20u > /dev/null
meas tran ipc_f avg ipc from=18u to=20u > /dev/null
meas tran inc_f avg inc from=18u to=20u > /dev/null
meas tran isup_f avg isup from=18u to=20u > /dev/null
meas tran vibias avg v(ibias) from=18u to=20u > /dev/null
meas tran vnc_f avg v(nc) from=18u to=20u > /dev/null
let vpcs = v(vin) - v(pc)
meas tran vpc_f avg vpcs from=18u to=20u > /dev/null

* start-up: the last time any line is more than 10 % from its final value: the
* current of the NB, PB and PT lines, the voltage of the cascode lines NC and
* PC (from VSS and from VIN), which carry no current
let offnc = abs(v(nc) - vnc_f) gt 0.1*vnc_f
let offpc = abs(vpcs - vpc_f) gt 0.1*vpc_f
let off = (abs(inb - inb_f) gt 0.1*abs(inb_f)) + (abs(ipb - ipb_f) gt 0.1*abs(ipb_f)) + (abs(itl - itl_f) gt 0.1*abs(itl_f)) + offnc + offpc
let late = (off gt 0) * time
* after the end of the 2 us ramp
let tset = vecmax(late) * 1e6 - 2
let t_nb = vecmax((abs(inb - inb_f) gt 0.1*abs(inb_f)) * time) * 1e6 - 2
let t_pb = vecmax((abs(ipb - ipb_f) gt 0.1*abs(ipb_f)) * time) * 1e6 - 2
let t_pt = vecmax((abs(itl - itl_f) gt 0.1*abs(itl_f)) * time) * 1e6 - 2
let t_pc = vecmax(offpc * time) * 1e6 - 2
let t_nc = vecmax(offnc * time) * 1e6 - 2
echo "t_nb_us = $&t_nb"
echo "t_pb_us = $&t_pb"
echo "t_pt_us = $&t_pt"
echo "t_pc_us = $&t_pc"
echo "t_nc_us = $&t_nc"
* IBIAS never above VIN (the bench reference's compliance)
let above = v(ibias) - v(vin)
meas tran ibias_above max above > /dev/null
let over = ibias_above * 1000

* the 1 uA lines against the reference, PT as the tail's eighth
let e_nb = abs(inb_f - 1)
let e_pb = abs(ipb_f - 1)
let e_pt = abs(itl_f / 8 - 1)
let e_line = 100 * max(max(e_nb, e_pb), e_pt)
echo "i_line_err_pct = $&e_line"
echo "i_nb_ua = $&inb_f"
echo "i_pb_ua = $&ipb_f"
echo "i_tail_ua = $&itl_f"
echo "i_pc_ua = $&ipc_f"
echo "i_nc_ua = $&inc_f"
echo "i_bias_ua = $&isup_f"
echo "t_start_us = $&tset"
echo "ibias_above_vin_mv = $&over"
echo "v_ibias = $&vibias"
.endc
.end
