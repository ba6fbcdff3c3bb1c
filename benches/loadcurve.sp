* loadcurve: VOUT - VREF over the load range, for the load regulation plot:
* plateaus at 0.1, 0.3, 1, 3, 10 and 20 mA joined by 1 us ramps, from a
* near-lock start at 0.1 mA; a 1 us average at the end of each plateau
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=0.1
.param vout_offset=0

* TIMELINE
* 0.1 mA to 6 us (as the load_reg bench: the light-load creep after the start
* dies out within 5 us), then each ramp starts at the end of the plateau
* before it, 6 us apart: 1 us of ramp and 5 us of plateau, of which the last
* 1 us is the average. The settle rows reach 12 mV within 5 us of a 9 mA step
* in 100 ns, so 4 us after a 1 us ramp leaves margin.
Vvin vsrc 0 {vdd}
Vload iload_ma 0 pwl(0 0.1 6u 0.1 7u 0.3 12u 0.3 13u 1 18u 1 19u 3 24u 3 25u 10 30u 10 31u 20 36u 20)

.save v(vout) v(vref) v(vgr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 36u
wrdata loadcurve.txt v(vout) v(vref)

* PER PLATEAU
* VOUT - VREF, signed, over the last 1 us; and flat_*_mv, the worst 100 ns
* average over the last 2 us from that final value, which shows whether the
* plateau had settled. The plateaus end at 6, 12, 18, 24, 30 and 36 us.
echo "measure: err_0p1ma_mv diff_mv loadcurve.txt v(vout) v(vref) 5e-6 6e-6"
echo "measure: flat_0p1ma_mv settle_mv loadcurve.txt v(vout) 4e-6 6e-6 100e-9 5e-6 6e-6"
echo "measure: err_0p3ma_mv diff_mv loadcurve.txt v(vout) v(vref) 11e-6 12e-6"
echo "measure: flat_0p3ma_mv settle_mv loadcurve.txt v(vout) 10e-6 12e-6 100e-9 11e-6 12e-6"
echo "measure: err_1ma_mv diff_mv loadcurve.txt v(vout) v(vref) 17e-6 18e-6"
echo "measure: flat_1ma_mv settle_mv loadcurve.txt v(vout) 16e-6 18e-6 100e-9 17e-6 18e-6"
echo "measure: err_3ma_mv diff_mv loadcurve.txt v(vout) v(vref) 23e-6 24e-6"
echo "measure: flat_3ma_mv settle_mv loadcurve.txt v(vout) 22e-6 24e-6 100e-9 23e-6 24e-6"
echo "measure: err_10ma_mv diff_mv loadcurve.txt v(vout) v(vref) 29e-6 30e-6"
echo "measure: flat_10ma_mv settle_mv loadcurve.txt v(vout) 28e-6 30e-6 100e-9 29e-6 30e-6"
echo "measure: err_20ma_mv diff_mv loadcurve.txt v(vout) v(vref) 35e-6 36e-6"
echo "measure: flat_20ma_mv settle_mv loadcurve.txt v(vout) 34e-6 36e-6 100e-9 35e-6 36e-6"

* the whole range, as the load_reg row takes it (20 mA less 0.1 mA, signed)
echo "measure: reg_mv difference err_20ma_mv err_0p1ma_mv 1"
.endc
.end
