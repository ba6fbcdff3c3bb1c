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
* 1 us from the near-lock start, then a segment a phase: 7 us at 10 mA and
* 7.09 us at 1 mA, so each edge has 5 us to the first settle window and 2 us
* of windows, of which the last 1 us is the final value. A segment is 141 clock
* periods; the clock rises at 10 ns + n 100 ns, and the edges of segment k
* start (7 - k) 12.5 ns after a rise. The phases run from 87.5 ns down to 0
* so that every time below 100 us needs no more than the six digits that
* echo prints, and the segment past 100 us has whole nanoseconds.
.param t0=1.01u seg=14.1u plat=7u edge=100n dph=12.5n
Vload iload_ma 0 pwl(0 1
+ {t0+7*dph} 1 {t0+7*dph+edge} 10 {t0+7*dph+plat} 10 {t0+7*dph+plat+edge} 1
+ {t0+seg+6*dph} 1 {t0+seg+6*dph+edge} 10 {t0+seg+6*dph+plat} 10 {t0+seg+6*dph+plat+edge} 1
+ {t0+2*seg+5*dph} 1 {t0+2*seg+5*dph+edge} 10 {t0+2*seg+5*dph+plat} 10 {t0+2*seg+5*dph+plat+edge} 1
+ {t0+3*seg+4*dph} 1 {t0+3*seg+4*dph+edge} 10 {t0+3*seg+4*dph+plat} 10 {t0+3*seg+4*dph+plat+edge} 1
+ {t0+4*seg+3*dph} 1 {t0+4*seg+3*dph+edge} 10 {t0+4*seg+3*dph+plat} 10 {t0+4*seg+3*dph+plat+edge} 1
+ {t0+5*seg+2*dph} 1 {t0+5*seg+2*dph+edge} 10 {t0+5*seg+2*dph+plat} 10 {t0+5*seg+2*dph+plat+edge} 1
+ {t0+6*seg+dph} 1 {t0+6*seg+dph+edge} 10 {t0+6*seg+dph+plat} 10 {t0+6*seg+dph+plat+edge} 1
+ {t0+7*seg} 1 {t0+7*seg+edge} 10 {t0+7*seg+plat} 10 {t0+7*seg+plat+edge} 1)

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
tran 1n 113.71u
wrdata step.txt v(vout)

* PER PHASE
* dip and peak from the 500 ns before the edge; settle windows of 100 ns
* from 5 us after the edge to the end of its plateau, against the last 1 us
set phases = ( at87p5ns at75ns at62p5ns at50ns at37p5ns at25ns at12p5ns at0ns )
set values = ( 87.5 75 62.5 50 37.5 25 12.5 0 )
let k = 0
foreach name $phases
  let tup = 1.01e-6 + k * 14.1e-6 + (7 - k) * 12.5e-9
  let tdown = tup + 7e-6
  let ub = tup - 0.5e-6
  let ue = tup + 7e-6
  let us = tup + 5e-6
  let uf = tup + 6e-6
  let db = tdown - 0.5e-6
  let de = tdown + 7e-6
  let ds = tdown + 5e-6
  let df = tdown + 6e-6
  echo "measure: undershoot_{$name}_mv dip_mv step.txt v(vout) $&ub $&tup $&ue"
  echo "measure: overshoot_{$name}_mv peak_mv step.txt v(vout) $&db $&tdown $&de"
  echo "measure: settle_up_{$name}_mv settle_mv step.txt v(vout) $&us $&ue 100e-9 $&uf $&ue"
  echo "measure: settle_down_{$name}_mv settle_mv step.txt v(vout) $&ds $&de 100e-9 $&df $&de"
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
