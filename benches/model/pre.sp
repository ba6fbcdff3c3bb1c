model pre: revdtc_pre into the VDTC input pair; K_PRE about VOUT = VREF and the output pole
* The model bench (benches/model.tcl) puts the kit's models, the corner's vdd,
* the cells and .param vref in front of this deck, and reads pre_dc.txt and
* pre_ac.txt. VINP - VINN is what the VDTC pair sees.
.param vref=1.2

* SUPPLY AND INPUTS
Vvin vsrc 0 {vdd}
Rvin vsrc vin 0.5
Vref vref_src 0 {vref}
Rref vref_src vref 10k
* VOUT as the regulator holds it: VREF plus the swept Vdv, through 10 ohm,
* with the 200 pF domain capacitance
Vout vout_src vdv {vref}
Vdv vdv 0 dc 0 ac 1
Rout vout_src vout 10
Cout vout 0 200p
* bias reference within VIN, as in every bench
.include ../ibias_source.inc
Xib vin ibias bench_ibias

Xbias vin 0 ibias nb nc pb pc pt revdtc_bias
Xpre vin 0 vref vout vinp vinn revdtc_pre

* LOAD: the VDTC itself, its tail from the bias PT leg. CLK is held low
* through 200 ohm: the timing nodes idle and the pair conducts its tail into
* the mirror diodes as in evaluation, so VINP and VINN see its input
* capacitance
Rclk clk 0 200
Xvdtc vin 0 clk vinp vinn pt up dnb revdtc_vdtc
* the VDTC's own load: the pump, its gate node held at mid-range through 1 Mohm
Xcp vin 0 up dnb nb nc pb pc vg revdtc_cp
Rvg vg vg_src 1meg
Vvg vg_src 0 {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* K_PRE: VOUT from VREF - 10 mV to VREF + 10 mV
dc vdv -0.01 0.0100001 0.0025
wrdata pre_dc.txt v(vout) v(vinp) v(vinn)
* output pole: VINN over VOUT at the cell's pins, 10 kHz to 1 GHz
ac dec 20 10k 1g
let h = mag(v(vinn) / v(vout))
let f = real(frequency)
wrdata pre_ac.txt f h
.endc
.end
