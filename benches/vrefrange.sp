* vrefrange: outside the conditions. VREF outside 1.0-1.3 V (run at vref 0.9
* and 1.4), 1 mA, started near lock as the error bench is (VG at its 1 mA
* value, VOUT = VREF + 15 mV), 8 us: |VOUT - VREF| and whether the loop holds
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=1
.param vout_offset=0.015

Vvin vsrc 0 {vdd}
Vload iload_ma 0 {iload0_ma}

.save v(vout) v(vref) v(vgr) v(xdut.vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 8u
wrdata vrefrange.txt v(vout) v(vref) v(xdut.vg)

* ERROR
* as the error bench: 1 us averages at 3-4 us and, to see a slow loss of lock,
* at 7-8 us, unsigned and signed
echo "measure: err_4us_mv absdiff_mv vrefrange.txt v(vout) v(vref) 3e-6 4e-6"
echo "measure: err_mv absdiff_mv vrefrange.txt v(vout) v(vref) 7e-6 8e-6"
echo "measure: verr_signed_mv diff_mv vrefrange.txt v(vout) v(vref) 7e-6 8e-6"

* LOCK
* A held loop sits still: the change of the 1 us average from 5-6 to 7-8 us,
* and the largest distance of VOUT from its mean in the last 1 us (the pump's
* ripple). A loop that has lost the output drifts or swings instead. The run
* reads as locked when err_mv is within the error row's 10 mV and drift_mv
* within 1 mV.
echo "measure: drift_mv change_mv vrefrange.txt v(vout) 5e-6 6e-6 7e-6 8e-6"
echo "measure: ripple_mv excursion_mv vrefrange.txt v(vout) 7e-6 8e-6"
echo "measure: vg_v mean_v vrefrange.txt v(xdut.vg) 7e-6 8e-6"
.endc
.end
