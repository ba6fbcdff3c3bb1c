* psrr: 10 mV of 100 kHz ripple on the supply at 10 mA; ripple ratio over 2 periods
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=10
.param vout_offset=0

Vvin vsrc 0 sin({vdd} 10m 100k 3u)
Vload iload_ma 0 {iload0_ma}

.save v(vout) v(vin) v(vgr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 23u
wrdata psrr.txt v(vin) v(vout)
echo "measure: psrr_db ratio_db psrr.txt v(vin) v(vout) 3e-6 23e-6 100e3"
.endc
.end
