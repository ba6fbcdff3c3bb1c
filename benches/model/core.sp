model core: preprocessing stage, VDTC, bias and charge pump; pulse widths at VOUT = VREF + dv
* The model bench (benches/model.tcl) puts the kit's models, the corner's vdd,
* the cells and .param vref in front of this deck, and reads core_dv*.txt:
* UP, DNB, VIN and CLK of one run a dv, each from its own operating point.
.param vref=1.2
.param dv_mv=0

* SUPPLY AND INPUTS
Vvin vsrc 0 {vdd}
Rvin vsrc vin 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 10k
* VOUT as the regulator holds it: low impedance, 200 pF
Vout vout_src 0 {vref + dv_mv * 1m}
Rout vout_src vout 10
Cout vout 0 200p
* 10 MHz, 100 ps edges, through 200 ohm; rises at 10 ns + n 100 ns
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
Rclk clk_src clk 200
* bias reference within VIN, as in every bench
.include ../ibias_source.inc
Xib vin ibias bench_ibias

Xbias vin 0 ibias nb nc pb pc pt revdtc_bias
Xpre vin 0 vref vout vinp vinn revdtc_pre
Xvdtc vin 0 clk vinp vinn pt up dnb revdtc_vdtc
Xcp vin 0 up dnb nb nc pb pc vg revdtc_cp

* CP LOAD: the pass cell, its drain held at VREF on its own supply, and VG
* held at mid-range through 1 Mohm
Vpass vpass_src 0 {vdd}
Rpass vpass_src vpass 0.5
Vdrain vdrain_src 0 {vref}
Rdrain vdrain_src vdrain 1
Xpass vpass vg vdrain revdtc_pass
Rvg vg vg_src 1meg
Vvg vg_src 0 {vdd / 2}

.save v(vin) v(clk) v(up) v(dnb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* dv in mV: both signs, unequal sizes, and zero for the first crossing.
* Three clock periods a run; the model bench measures the third.
foreach dv -6 -2 0 2 6
  alterparam dv_mv = $dv
  reset
  tran 0.1n 310n
  wrdata core_dv{$dv}.txt v(up) v(dnb) v(vin) v(clk)
end
.endc
.end
