* loadreg: 0.1 mA plateau, 1 us ramp, 20 mA plateau; 1 us averages at the end of each.
* The light-load plateau is 15 us: from the forced start VOUT still creeps by
* about 2 mV at ff_hot 5 us in.
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=0.1
.param vout_offset=0

Vvin vsrc 0 {vdd}
Vload iload_ma 0 pwl(0 0.1 15u 0.1 16u 20 24u 20)

.save v(vout) v(vgr) v(xdut.vout_array)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 24u
wrdata loadreg.txt v(vout) v(xdut.vout_array)
echo "measure: delta_mv change_mv loadreg.txt v(vout) 14e-6 15e-6 23e-6 24e-6"
* drop across the output strap from the array to the pin at 20 mA, which the
* loop takes up since the preprocessing stage senses VOUT at the pin
echo "measure: strap_mv diff_mv loadreg.txt v(xdut.vout_array) v(vout) 23e-6 24e-6"
.endc
.end
