revdtc_pre: level shift, gain, current, output resistance, offset
.include ../circuits/revdtc_pre.spice
.param vdd=1.8 vref=1.2 dvout_mv=0
* SUPPLY AND INPUTS
Vvdd vdd 0 {vdd}
Rin vdd vin 0.5
Vref vref_s 0 {vref}
Rref vref_s vref 10k
* VOUT: +10 mV at 3 us, -10 mV at 5 us, 1 ns edges, through 10 ohm
Vout vout_s 0 pwl(0 {vref+dvout_mv/1000} 3u {vref+dvout_mv/1000} 3.001u {vref+dvout_mv/1000+0.01}
+ 5u {vref+dvout_mv/1000+0.01} 5.001u {vref+dvout_mv/1000-0.01})
Rout vout_s vout 10
Xdut vin 0 vref vout vinp vinn revdtc_pre
* LOAD: the VDTC input pair in its own bias (tail from a PT replica, drains
* into its mirror diodes), as revdtc_vdtc draws them, on its own supply
Vld vld 0 {vdd}
XLB lpt lpt vld vld sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ilb lpt 0 1u
XLT ltail lpt vld vld sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP ldp vinp ltail vld sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XLN ldn vinn ltail vld sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XLDP ldp ldp 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLDN ldn ldn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ROUT PROBE: 10 Mohm on each output near its level; VINP's steps 2 V at 7 us
Vjp jp 0 pwl(0 {0.55*vref} 7u {0.55*vref} 7.001u {0.55*vref+2})
Rjp jp vinp 10meg
Vjn jn 0 {0.55*vref}
Rjn jn vinn 10meg
.save v(vinp) v(vinn) i(vvdd)
.control
set num_threads=1
tran 0.5n 9u
meas tran vp avg v(vinp) from=2u to=3u
meas tran vn avg v(vinn) from=2u to=3u
meas tran ivdd avg i(vvdd) from=2u to=3u
meas tran vnhi avg v(vinn) from=4u to=5u
meas tran vnlo avg v(vinn) from=6u to=7u
meas tran vphi avg v(vinp) from=8.5u to=9u
let kpre = (vnhi - vnlo)/0.02
let val99 = vnlo + 0.01*(vnhi - vnlo)
meas tran t99 when v(vinn)=$&val99 fall=1 from=5u to=7u
let tset = (t99 - 5e-6)*1e9
let dip = (2 - (vphi - vp))/1e7
let routk = (vphi - vp)/dip/1000
let ius = -ivdd*1e6
let vpv = vp
let vnv = vn
let offs = (vp - vn)/kpre*1000
echo "vinp_v = $&vpv"
echo "vinn_v = $&vnv"
echo "k_pre = $&kpre"
echo "i_ua = $&ius"
echo "rout_kohm = $&routk"
echo "settle_1pct_ns = $&tset"
echo "offset_mv = $&offs"
alter rjp 1e12
alter rjn 1e12
dc vout 0 1.62 0.02
let dk = deriv(v(vinn))
meas dc kmin min dk
meas dc vn0 find v(vinn) at=0
meas dc vnmax find v(vinn) at=1.62
echo "vinn_vout0_v = $&vn0"
echo "vinn_vout1p62_v = $&vnmax"
echo "dvinn_dvout_min = $&kmin"
.endc
.end
