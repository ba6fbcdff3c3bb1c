* function: closed loop from the pass device off (VG = VIN, VOUT = 0) at 1 mA, 30 us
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
tran 1n 30u
wrdata function.txt v(vout) v(vref) v(xdut.vg) v(xdut.up) v(xdut.dnb)
echo "measure: err_mv absdiff_mv function.txt v(vout) v(vref) 29e-6 30e-6"
let points = length(time)
echo "points = $&points"
.endc
.end
