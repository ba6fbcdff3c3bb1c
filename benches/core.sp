* core: preprocessing stage and VDTC with the real bias and charge pump as load;
* VOUT held at VREF + dv for dv from -20 to +20 mV, four clock cycles each
.include ../circuits/revdtc_bias.spice
.include ../circuits/revdtc_pre.spice
.include ../circuits/revdtc_vdtc.spice
.include ../circuits/revdtc_cp.spice
.include ../circuits/revdtc_pass.spice
.param vdd=1.8
.param vref=1.2
.param dv_mv=0

Vvin vsrc 0 {vdd}
Rvin vsrc vin 0.5

Vref vref_src 0 {vref}
Rref vref_src vref 10k

* VOUT as the regulator holds it: low impedance, 200 pF
Vout vout_src 0 {vref + dv_mv * 1m}
Rout vout_src vout 10
Cout vout 0 200p

Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
Rclk clk_src clk 200
* 1 uA reference through kit pfets on VIN: IBIAS never rises above VIN
.include ibias_source.inc
Xib vin ibias bench_ibias

Xbias vin 0 ibias nb nc pb pc pt revdtc_bias
Xpre vin 0 vref vout vinp vinn revdtc_pre
Xvdtc vin 0 clk vinp vinn pt up dnb revdtc_vdtc
Xcp vin 0 up dnb nb nc pb pc vg revdtc_cp

* CP load: the pass cell, its drain held at VREF on its own supply, and VG
* held at a mid-range value through 1 Mohm
Vpass vpass_src 0 {vdd}
Rpass vpass_src vpass 0.5
Vdrain vdrain_src 0 {vref}
Rdrain vdrain_src vdrain 1
Xpass vpass vg vdrain revdtc_pass
Rvg vg vg_src 1meg
Vvg vg_src 0 0.9

.save v(vin) v(clk) v(up) v(dnb) v(pt) v(xvdtc.tail)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set dvs = ( -20 -2 -1 -0.5 0 0.5 1 2 20 )
let k = 1
foreach name m20 m2 m1 m0p5 0 p0p5 p1 p2 p20
  set dv = $dvs[$&k]
  alterparam dv_mv = $dv
  reset
  tran 0.1n 410n
  let tail_vsd = v(vin) - v(xvdtc.tail)
  wrdata core_{$name}.txt v(up) v(dnb) v(vin) v(clk) v(pt) tail_vsd
  echo "measure: up_{$name}_ns width_ns core_{$name}.txt v(up) v(vin) 310e-9 410e-9 high"
  echo "measure: dn_{$name}_ns width_ns core_{$name}.txt v(dnb) v(vin) 310e-9 410e-9 low"
  echo "measure: dt_{$name}_ns difference up_{$name}_ns dn_{$name}_ns 1"
  let k = k + 1
end
let half = v(vin)[0] / 2
echo "measure: t_min_ns delay_ns core_0.txt v(clk) $&half rise v(up) $&half rise 305e-9 360e-9"
echo "measure: k_ns_per_mv difference dt_m2_ns dt_p2_ns 4"
echo "measure: offset_signed_mv crossing -20 dt_m20_ns -2 dt_m2_ns -1 dt_m1_ns -0.5 dt_m0p5_ns 0 dt_0_ns 0.5 dt_p0p5_ns 1 dt_p1_ns 2 dt_p2_ns 20 dt_p20_ns"
echo "measure: offset_mv magnitude offset_signed_mv"
echo "measure: tail_vsd_v mean_v core_0.txt tail_vsd 310e-9 410e-9"
echo "measure: pt_dip_0_mv excursion_mv core_0.txt v(pt) 310e-9 410e-9"
echo "measure: pt_dip_m20_mv excursion_mv core_m20.txt v(pt) 310e-9 410e-9"
.endc
.end
