* loopstep: load step of 10 % of iload0_ma in 100 ns from a near-lock start; the
* ringing of the difference from a run without the step, and the damping and phase margin it implies
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=1
.param vout_offset=0

* Two runs from the same near-lock start, with and without the step; the
* ringing is read on their difference, which cancels the light-load creep
* that a single run shows with no step at all (about 0.7 mV at ff_hot, 0.1 mA,
* VREF 1.3 V, as large as the ring itself). The edge comes 6 us after the
* start, 20 ns after a clock rise, since at 0.1 mA and hot VOUT still moves by
* 3-4 mV for 3 us after the start; the runs go on 10 us past the edge.
.param step_on=1
Vvin vsrc 0 {vdd}
Vload iload_ma 0 pwl(0 {iload0_ma} 6.03u {iload0_ma} 6.13u {(1 + 0.1 * step_on) * iload0_ma} 16.03u {(1 + 0.1 * step_on) * iload0_ma})

.save v(vout) v(vgr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 16.03u
linearize v(vout)
set stepplot = $curplot
alterparam step_on = 0
reset
tran 1n 16.03u
linearize v(vout)
let vout_step = {$stepplot}.v(vout)
let vout_still = v(vout)
let vout_diff = vout_step - vout_still
let points = length(vout_diff)
echo "diff_points = $&points"
wrdata loopstep.txt vout_step vout_still vout_diff

* RINGING
* A load step into the integrating loop gives its impulse response: VOUT leaves
* the final value and comes back past it. The ratio is the first lobe past the
* final value after the dip over the dip, both from the final value (the last
* 2 us), in 100 ns averages, one clock period each, all on the difference of the
* two runs. The lobe is sought up to 6 times the dip's own time. The floor is the
* largest 100 ns average away from its stretch's mean, in the 1 us before the
* step and in the last 2 us: the two runs' pump limit cycles, out of step after
* the edge, at light load, numerical noise at heavy load.
set span = "6.03e-6 16.03e-6 100e-9 14.03e-6 16.03e-6 5.03e-6 6.03e-6"
echo "measure: dip_mv ring_first_mv loopstep.txt vout_diff $span"
echo "measure: ring_mv ring_second_mv loopstep.txt vout_diff $span"
echo "measure: floor_mv ring_floor_mv loopstep.txt vout_diff $span"
echo "measure: overshoot_ratio ring_ratio loopstep.txt vout_diff $span"
echo "measure: creep_mv change_mv loopstep.txt vout_still 5.03e-6 6.03e-6 15.03e-6 16.03e-6"

* DAMPING AND PHASE MARGIN
* A second-order loop, T(s) = wn^2 / (s (s + 2 zeta wn)), rings with a ratio
* r = exp(-pi zeta / sqrt(1 - zeta^2)) between neighbouring extremes, so
* zeta = -ln r / sqrt(pi^2 + ln^2 r), and its phase margin is
* PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)); zeta 0.42 gives 45 deg.
* With no overshoot above the floor the ratio, damping and pm_deg are printed
* as not measured. ratio_max, (ring + floor) / dip, is the largest ratio that
* the floor allows; damping_min and pm_min_deg follow from it and the row
* holds pm_min_deg. The formula tops out at 76.35 deg (zeta = 1): an
* overdamped loop reads no higher, so the figure is a bound on that side too.
echo "measure: damping damping overshoot_ratio"
echo "measure: pm_deg phase_margin_deg damping"
echo "measure: ratio_max ring_ratio_max loopstep.txt vout_diff $span"
echo "measure: damping_min damping ratio_max"
echo "measure: pm_min_deg phase_margin_deg damping_min"
.endc
.end
