* clockstop: outside the conditions. Locked at iload0_ma, the clock is held low
* through its own source and resistor for 5 us and then restarts on its old
* grid: VOUT's drift while stopped, its worst error after the restart and the
* time until every 100 ns average is back within 12 mV of VREF
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=1
.param vout_offset=0

* TIMELINE
* 6 us locked from the near-lock start (at 0.1 mA and hot VOUT creeps for about
* 5 us after it). The clock's last rise is at 5.91 us and its fall ends at
* 5.9601 us; the run stops at 6 us, in that low half, and the clock source is
* given its first rise at 11.01 us, on the grid of 10 ns + n 100 ns: CLK stays
* low for 5.05 us, 50 missing cycles. 8 us after the restart.
Vvin vsrc 0 {vdd}
Vload iload_ma 0 {iload0_ma}

.save v(vout) v(vref) v(vgr) v(vrep) v(clk) v(xdut.vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
* the clock's high level is the supply, read from the replica's source
let vhigh = v(vrep)[0]
set vhigh = "$&vhigh"
alterparam vg_start = $vg_lock
reset
stop when time > 6e-6
tran 1n 19.01u
* PAUSED at 6 us: the clock source gets its first rise at 11.01 us, before
* which it holds its low level; the pause condition is removed and the same
* transient goes on
alter @vclk[pulse] = [ 0 $vhigh 11.01e-6 100e-12 100e-12 49.9e-9 100e-9 ]
delete all
resume
let restart_us = 0 * time + 11.01
wrdata clockstop.txt v(vout) v(vref) v(clk) v(xdut.vg) restart_us

* DRIFT WHILE STOPPED
* VOUT - VREF averaged over the 1 us before the last fall and over the last
* 100 ns before the restart; the drift is their difference, signed. The worst
* 100 ns average of |VOUT - VREF| while stopped shows a drift that turns back.
echo "measure: before_mv diff_mv clockstop.txt v(vout) v(vref) 4.96e-6 5.96e-6"
echo "measure: stopped_end_mv diff_mv clockstop.txt v(vout) v(vref) 10.91e-6 11.01e-6"
echo "measure: drift_mv difference stopped_end_mv before_mv 1"
echo "measure: stopped_worst_mv track_mv clockstop.txt v(vout) v(vref) 5.96e-6 11.01e-6 100e-9"

* AFTER THE RESTART
* worst |VOUT - VREF| in 1 ns averages (the peak) over the 8 us after the
* restart; the time from the restart to the first 100 ns window from which
* every window stays within 12 mV (0 when VOUT never leaves 12 mV). post
* subtracts figures only, so the restart time enters as the constant column
* restart_us.
echo "measure: restart_peak_mv track_mv clockstop.txt v(vout) v(vref) 11.01e-6 19.01e-6 1e-9"
echo "measure: back_at_us settle_time_us clockstop.txt v(vout) v(vref) 11.01e-6 19.01e-6 100e-9 12"
echo "measure: restart_us mean_v clockstop.txt restart_us 11.01e-6 19.01e-6"
echo "measure: recover_us difference back_at_us restart_us 1"
echo "measure: final_mv diff_mv clockstop.txt v(vout) v(vref) 18.01e-6 19.01e-6"
.endc
.end
