model cp: revdtc_cp currents with VG at mid-range, UP held high, then DNB held low
* The model bench (benches/model.tcl) puts the kit's models, the corner's vdd
* and the cells in front of this deck, and reads cp.txt: the current from the
* pump into VG (i(vam), positive into VG) and both controls.
* 50-350 ns: UP high (sink on); 400-700 ns: DNB low (source on)

* SUPPLY AND BIAS
Vvin vsrc 0 {vdd}
Rvin vsrc vin 0.5
.include ../ibias_source.inc
Xib vin ibias bench_ibias
Xbias vin 0 ibias nb nc pb pc pt revdtc_bias
* the bias PT leg's load: the VDTC tail, its drain held at 2/3 of VIN
XMtail td pt vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd td 0 {vdd * 2 / 3}

* CONTROLS, as the VDTC drives them: 100 ps edges through 200 ohm
Vup up_src 0 pwl(0 0 50n 0 50.1n {vdd} 350n {vdd} 350.1n 0)
Rup up_src up 200
Vdnb dnb_src 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 700n 0)
Rdnb dnb_src dnb 200

Xcp vin 0 up dnb nb nc pb pc vgc revdtc_cp

* LOAD: the pass cell, drain held at VREF on its own supply; VG held at
* mid-range through 1 kohm, the pump's current read in Vam
Vam vgc vg 0
Vpass vpass_src 0 {vdd}
Rpass vpass_src vpass 0.5
Vdrain vdrain_src 0 1.2
Rdrain vdrain_src vdrain 1
Xpass vpass vg vdrain revdtc_pass
Rvg vg vg_src 1k
Vvg vg_src 0 {vdd / 2}

.save i(vam) v(up) v(dnb) v(vg) v(vin)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 700n
let ivg = i(vam)
wrdata cp.txt ivg v(up) v(dnb) v(vg) v(vin)
.endc
.end
