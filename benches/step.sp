* step: 1 -> 10 mA and 10 -> 1 mA, 100 ns edges, launched at eight phases of
* the clock in one chained transient; worst figure over the phases and its phase
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=1
.param vout_offset=0

* TIMELINE
* 1 us from the near-lock start, then a segment a phase: 8 us at 10 mA and
* 8.1 us at 1 mA. Each edge has 5 us to its first settle window and 2 us of
* windows; the final value is the last 1 us of the plateau, after the windows.
* A segment is 161 clock periods; the clock rises at 10 ns + n 100 ns, and the
* edges of segment k start ph_k after a rise. The phases are ordered so that
* every time below 100 us needs no more than the six digits that echo prints,
* and the segments past 100 us have whole nanoseconds.
.param t0=1.01u seg=16.1u plat=8u edge=100n
.param ph0=87.5n ph1=75n ph2=62.5n ph3=50n ph4=37.5n ph5=12.5n ph6=25n ph7=0n
Vload iload_ma 0 pwl(0 1
+ {t0+ph0} 1 {t0+ph0+edge} 10 {t0+ph0+plat} 10 {t0+ph0+plat+edge} 1
+ {t0+1*seg+ph1} 1 {t0+1*seg+ph1+edge} 10 {t0+1*seg+ph1+plat} 10 {t0+1*seg+ph1+plat+edge} 1
+ {t0+2*seg+ph2} 1 {t0+2*seg+ph2+edge} 10 {t0+2*seg+ph2+plat} 10 {t0+2*seg+ph2+plat+edge} 1
+ {t0+3*seg+ph3} 1 {t0+3*seg+ph3+edge} 10 {t0+3*seg+ph3+plat} 10 {t0+3*seg+ph3+plat+edge} 1
+ {t0+4*seg+ph4} 1 {t0+4*seg+ph4+edge} 10 {t0+4*seg+ph4+plat} 10 {t0+4*seg+ph4+plat+edge} 1
+ {t0+5*seg+ph5} 1 {t0+5*seg+ph5+edge} 10 {t0+5*seg+ph5+plat} 10 {t0+5*seg+ph5+plat+edge} 1
+ {t0+6*seg+ph6} 1 {t0+6*seg+ph6+edge} 10 {t0+6*seg+ph6+plat} 10 {t0+6*seg+ph6+plat+edge} 1
+ {t0+7*seg+ph7} 1 {t0+7*seg+ph7+edge} 10 {t0+7*seg+ph7+plat} 10 {t0+7*seg+ph7+plat+edge} 1)

Vvin vsrc 0 {vdd}

.save v(vout) v(vgr) v(xdut.vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 129.81u
wrdata step.txt v(vout)

* PER PHASE
* dip and peak from the 500 ns before the edge; settle windows of 100 ns
* from 5 to 7 us after the edge, against the plateau's last 1 us (7 to 8 us)
set phases = ( at87p5ns at75ns at62p5ns at50ns at37p5ns at12p5ns at25ns at0ns )
set values = ( 87.5 75 62.5 50 37.5 12.5 25 0 )
let phase_ns = vector(8)
let phase_ns[0] = 87.5
let phase_ns[1] = 75
let phase_ns[2] = 62.5
let phase_ns[3] = 50
let phase_ns[4] = 37.5
let phase_ns[5] = 12.5
let phase_ns[6] = 25
let phase_ns[7] = 0
let k = 0
foreach name $phases
  let tup = 1.01e-6 + k * 16.1e-6 + phase_ns[k] * 1e-9
  let tdown = tup + 8e-6
  let ub = tup - 0.5e-6
  let ue = tup + 7e-6
  let us = tup + 5e-6
  let uf = tup + 8e-6
  let db = tdown - 0.5e-6
  let de = tdown + 7e-6
  let ds = tdown + 5e-6
  let df = tdown + 8e-6
  echo "measure: undershoot_{$name}_mv dip_mv step.txt v(vout) $&ub $&tup $&ue"
  echo "measure: overshoot_{$name}_mv peak_mv step.txt v(vout) $&db $&tdown $&de"
  echo "measure: settle_up_{$name}_mv settle_mv step.txt v(vout) $&us $&ue 100e-9 $&ue $&uf"
  echo "measure: settle_down_{$name}_mv settle_mv step.txt v(vout) $&ds $&de 100e-9 $&de $&df"
  let k = k + 1
end

* WORST OVER THE PHASES
foreach figure undershoot overshoot settle_up settle_down
  set pairs = ""
  let i = 1
  foreach name $phases
    set pairs = "$pairs $values[$&i] {$figure}_{$name}_mv"
    let i = i + 1
  end
  echo "measure: {$figure}_mv worst_of$pairs"
  echo "measure: {$figure}_phase_ns worst_at$pairs"
end
.endc
.end
