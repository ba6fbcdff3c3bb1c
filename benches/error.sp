* error: |VOUT - VREF| at 1 mA, started near lock (VG at its 1 mA value,
* VOUT = VREF + 15 mV), 3 us to settle, then a 1 us average, unsigned and signed
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=1
.param vout_offset=0.015

Vvin vsrc 0 {vdd}
Vload iload_ma 0 {iload0_ma}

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
tran 1n 4u
wrdata error.txt v(vout) v(vref)
echo "measure: err_mv absdiff_mv error.txt v(vout) v(vref) 3e-6 4e-6"
echo "measure: verr_signed_mv diff_mv error.txt v(vout) v(vref) 3e-6 4e-6"
echo "vg_start_v = $vg_lock"
.endc
.end
