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
* GATE CAPACITANCE at 0, 1, 10 and 20 mA: 100 kHz on the gate, VOUT and VIN held.
* The current into the VOUT source gives the gate-to-output capacitance (Cc,
* the overlap and the wiring), the gate source's current the whole; the
* difference is the gate's capacitance to everything else. A drawn cell has no
* Cc instance to read, so both come from currents.
let vsgsrc1 = vsg1 + 1e-3*0.5
let vsgsrc10 = vsg10 + 1e-2*0.5
let vsgsrc20 = vsg20 + 2e-2*0.5
set vs1 = "$&vsgsrc1"
set vs10 = "$&vsgsrc10"
set vs20 = "$&vsgsrc20"
alter vsg dc = 0
ac lin 1 100k 100k
let ccp = abs(imag(i(vo)/v(vg)))/(2*pi*100e3)*1e12
echo "cc_pf = $&ccp"
alter vsg dc = $vs1
ac lin 1 100k 100k
let ctot = abs(imag(i(vsg)/v(vg)))/(2*pi*100e3)
let cout = abs(imag(i(vo)/v(vg)))/(2*pi*100e3)
let cgp = (ctot - cout)*1e12
let kk = cout/ctot
echo "c_gate_1ma_pf = $&cgp"
echo "coupling_1ma = $&kk"
alter vsg dc = $vs10
ac lin 1 100k 100k
let ctot = abs(imag(i(vsg)/v(vg)))/(2*pi*100e3)
let cout = abs(imag(i(vo)/v(vg)))/(2*pi*100e3)
let cgp = (ctot - cout)*1e12
let kk = cout/ctot
echo "c_gate_10ma_pf = $&cgp"
echo "coupling_10ma = $&kk"
alter vsg dc = $vs20
ac lin 1 100k 100k
let ctot = abs(imag(i(vsg)/v(vg)))/(2*pi*100e3)
let cout = abs(imag(i(vo)/v(vg)))/(2*pi*100e3)
let cgp = (ctot - cout)*1e12
let kk = cout/ctot
echo "c_gate_20ma_pf = $&cgp"
echo "coupling_20ma = $&kk"
.endc
.end
