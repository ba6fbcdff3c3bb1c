pass_drive: revdtc_pass drain current at VG 0.15 V and VOUT 1.3 V; prints id_ma (row pass_drive)
.include ../circuits/revdtc_pass.spice
.param vdd=1.62
* SUPPLY: grid and bond
Vvin vsrc 0 {vdd}
Rvin vsrc vin 0.5
* OUTPUT held at 1.3 V, the highest VREF
Vout vout_s 0 1.3
Rvout vout vout_s 0.5
* GATE at the pump's lowest level, through the pump's output resistance
Vvg vg_s 0 0.15
Rvg vg_s vg 10k
Xdut vin vg vout revdtc_pass
.save v(vin) v(vg) v(vout) i(vout)
.control
set num_threads=1
op
let idma = i(vout)*1000
let vsd = v(vin) - v(vout)
let vsg = v(vin) - v(vg)
echo "id_ma = $&idma"
echo "vsd_v = $&vsd"
echo "vsg_v = $&vsg"
.endc
.end
