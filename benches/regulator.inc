* supply grid and bond; the deck drives vsrc
.include ibias_source.inc
Rvin vsrc vin 0.5

* reference through its source impedance
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* 10 MHz clock, 100 ps edges, through 200 ohm
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
Rclk clk_src clk 200

* bias reference: the bench's 1 uA through a kit pfet mirror on VIN, so that
* IBIAS stays within VIN (an ideal source put it at hundreds of volts with VIN at 0)
Xib vin ibias bench_ibias

Xdut vin 0 vref clk ibias vout revdtc

* domain capacitance and load; iload_ma is the load in mA, set by the deck.
* The load folds back below 0.1 V, as logic does, so that a cold start sees no
* current sink pulling VOUT below ground.
Cload vout 0 200p
Vsense vout vload 0
Bload vload 0 i={1m * v(iload_ma) * (1 - exp(-max(v(vload), 0) / 25m))}
