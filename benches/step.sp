* step: 1 -> 10 mA at 5 us and 10 -> 1 mA at 15 us, 100 ns edges launched 20 ns
* after a clock rise; 100 ns averages from 5 us after each step on
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=1
.param vout_offset=0

Vvin vsrc 0 {vdd}
Vload iload_ma 0 pwl(0 1 5.03u 1 5.13u 10 15.03u 10 15.13u 1 25u 1)

.save v(vout) v(vgr) v(xdut.vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 25u
wrdata step.txt v(vout)
echo "measure: undershoot_mv dip_mv step.txt v(vout) 4e-6 5e-6 15e-6"
echo "measure: overshoot_mv peak_mv step.txt v(vout) 14e-6 15e-6 25e-6"
echo "measure: settle_up_mv settle_mv step.txt v(vout) 10.03e-6 15.03e-6 100e-9 14e-6 15e-6"
echo "measure: settle_down_mv settle_mv step.txt v(vout) 20.03e-6 25e-6 100e-9 24e-6 25e-6"
.endc
.end
