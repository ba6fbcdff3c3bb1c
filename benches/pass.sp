revdtc_pass: drive, shut-off, dVSG, gate capacitance and coupling
.include ../circuits/revdtc_pass.spice
.param vdd=1.8
* SUPPLY
Vvdd vdd 0 {vdd}
Rin vdd vin 0.5
* VOUT held at 1.2 V through 0.1 ohm
Vo vout_s 0 1.2
Ro vout_s vout 0.1
* GATE: VG = VDD - VSG through 100 ohm
Vsg vdd g_s dc 0 ac 1
Rg g_s vg 100
Xdut vin vg vout revdtc_pass
.save v(vin) v(vg) v(vout) i(vo) i(vsg)
.control
set num_threads=1
dc vsg 0 1.62 1m
let id = i(vo)
let vsg = v(vin) - v(vg)
meas dc vg20 find v(vg) when id=0.02
meas dc vsg1 find vsg when id=1e-3
meas dc vsg10 find vsg when id=1e-2
meas dc vsg20 find vsg when id=2e-2
meas dc ioff find id when vsg=0.15
let vsg1v = vsg1
let vsg10v = vsg10
let dvsg = (vsg10 - vsg1)*1000
let ioffu = ioff*1e6
echo "vg_20ma_v = $&vg20"
echo "i_off_ua = $&ioffu"
echo "vsg_1ma_v = $&vsg1v"
echo "vsg_10ma_v = $&vsg10v"
echo "dvsg_mv = $&dvsg"
* GATE CAPACITANCE at 1, 10 and 20 mA: 100 kHz on the gate, VOUT and VIN held
let vsgsrc1 = vsg1 + 1e-3*0.5
let vsgsrc10 = vsg10 + 1e-2*0.5
set vs1 = "$&vsgsrc1"
set vs10 = "$&vsgsrc10"
let vsgsrc20 = vsg20 + 2e-2*0.5
set vs20 = "$&vsgsrc20"
let cc = @c.xdut.xcc.c1[capacitance]
let ccp = cc*1e12
echo "cc_pf = $&ccp"
alter vsg dc = $vs1
ac lin 1 100k 100k
let cg1 = (abs(imag(i(vsg)))/(2*pi*100e3*abs(v(vg))) - @c.xdut.xcc.c1[capacitance])*1e12
let k1 = @c.xdut.xcc.c1[capacitance]*1e12/(@c.xdut.xcc.c1[capacitance]*1e12 + cg1)
echo "c_gate_1ma_pf = $&cg1"
echo "coupling_1ma = $&k1"
alter vsg dc = $vs10
ac lin 1 100k 100k
let cg10 = (abs(imag(i(vsg)))/(2*pi*100e3*abs(v(vg))) - @c.xdut.xcc.c1[capacitance])*1e12
let k10 = @c.xdut.xcc.c1[capacitance]*1e12/(@c.xdut.xcc.c1[capacitance]*1e12 + cg10)
echo "c_gate_10ma_pf = $&cg10"
echo "coupling_10ma = $&k10"
alter vsg dc = $vs20
ac lin 1 100k 100k
let cg20 = (abs(imag(i(vsg)))/(2*pi*100e3*abs(v(vg))) - @c.xdut.xcc.c1[capacitance])*1e12
let k20 = @c.xdut.xcc.c1[capacitance]*1e12/(@c.xdut.xcc.c1[capacitance]*1e12 + cg20)
echo "c_gate_20ma_pf = $&cg20"
echo "coupling_20ma = $&k20"
.endc
.end
