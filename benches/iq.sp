* iq: ground current at 0.1 mA (supply current less load current), bias reference included
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=0.1
.param vout_offset=0

Vvin vsrc 0 {vdd}
Vload iload_ma 0 {iload0_ma}

.save v(vout) v(vgr) i(vvin) i(vsense)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 5u
let isupply = -i(vvin)
let iload = i(vsense)
wrdata iq.txt isupply iload v(vout)
echo "measure: ignd_ua diff_ua iq.txt isupply iload 4e-6 5e-6"
.endc
.end
