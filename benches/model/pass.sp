model pass: revdtc_pass current over VSG and VSD, gate and coupling capacitance over VSG
* The model bench (benches/model.tcl) puts the kit's models, the corner's vdd,
* the cells and .param vref in front of this deck, and reads pass_dc.txt (the
* table) and the lines "cap: VSG C_GG C_GD" of the log.
* A DC table has no edges: VSG and VSD are held by their sources, referred to
* the cell's own VIN pin, so the grid holds exactly while VIN sags through
* its 0.5 ohm at high current.
.param vref=1.2
.csparam vmax = {vdd}
.csparam vsd_op = {vdd - vref}

Vvin vsrc 0 {vdd}
Rvin vsrc vin 0.5
* gate: VG = VIN - VSG, through 100 ohm as from the pump
Vsg vin g_src dc 0 ac 0
Rg g_src vg 100
* drain: VOUT = VIN - VSD
Vsd vin vout dc {vdd - vref} ac 0
Xdut vin vg vout revdtc_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* TABLE: VSG 0 to VIN in 10 mV (inner), VSD 0.3 V to VIN in 50 mV (outer)
dc vsg 0 $&vmax 0.01 vsd 0.3 $&vmax 0.05
let vsg = v(vin) - v(vg)
let vsd = v(vin) - v(vout)
let ipass = -i(vsd)
wrdata pass_dc.txt vsg vsd ipass
* CAPACITANCE at each VSG of the grid, VOUT at VREF, 100 kHz: VG against VIN
* and VOUT together (C_GG), then the charge that VOUT moves onto VG (C_GD)
alter @vsd[dc] = $&vsd_op
let nvsg = floor(vmax / 0.01 + 1e-6) + 1
set nvsg = "$&nvsg"
set k = 0
* (each analysis makes a new plot, so values are carried in shell variables)
while $k < $nvsg
  let vv = $k * 0.01
  set vv = "$&vv"
  alter @vsg[dc] = $vv
  alter @vsd[acmag] = 0
  alter @vsg[acmag] = 1
  ac lin 1 100k 100k
  let cgg = abs(imag(i(vsg) / (v(vin) - v(vg)))) / (2 * pi * 1e5)
  set cgg = "$&cgg"
  alter @vsg[acmag] = 0
  alter @vsd[acmag] = 1
  ac lin 1 100k 100k
  let cgd = abs(imag(i(vsg) / (v(vin) - v(vout)))) / (2 * pi * 1e5)
  set cgd = "$&cgd"
  echo "cap: $vv $cgg $cgd"
  destroy all
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
