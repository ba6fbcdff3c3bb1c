* function: closed loop from the pass device off (VG = VIN, VOUT = 0) at 1 mA, 15 us
* Every corner locks within 2 mV by 7.6 us (ss_cold, VREF 1.3 V), and the 1 us
* averages at 9, 14, 19, 24 and 29 us of the 30 us runs agreed within 0.1 mV
* (CI run of 2026-12-21, commit 9f54220): 15 us keeps twice the lock time.
.include ../circuits/revdtc.spice
.include regulator.inc
.param vdd=1.8
.param vref=1.2

Vvin vsrc 0 {vdd}
Vload iload_ma 0 1
.ic v(xdut.vg)={vdd} v(vout)=0

.save v(vout) v(vref) v(xdut.vg) v(xdut.up) v(xdut.dnb) v(vin)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 15u
wrdata function.txt v(vout) v(vref) v(xdut.vg) v(xdut.up) v(xdut.dnb)
echo "measure: err_mv absdiff_mv function.txt v(vout) v(vref) 14e-6 15e-6"
let points = length(time)
echo "points = $&points"
.endc
.end
