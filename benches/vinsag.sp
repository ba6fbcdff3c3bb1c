* vinsag: outside the conditions. Locked at iload0_ma, VIN sags in 1 us from
* the corner's supply to vsag, where the pass device cannot hold VOUT, stays
* 3 us and comes back in 1 us: VOUT's lowest value, its overshoot on the return
* and the time until every 100 ns average is back within 12 mV of VREF
.include ../circuits/revdtc.spice
.include regulator.inc
.include lockstart.inc
.param vdd=1.8
.param vref=1.2
.param iload0_ma=10
.param vout_offset=0
.param vsag=1.2

* TIMELINE
* 3 us locked from the near-lock start; VIN falls from 3.03 to 4.03 us, stays
* at vsag to 7.03 us and is back at vdd by 8.03 us; 10 us after that. The clock
* keeps the corner's supply as its high level throughout (the CLK pin drives
* gates only) and the bias reference its 1 uA.
Vvin vsrc 0 pwl(0 {vdd} 3.03u {vdd} 4.03u {vsag} 7.03u {vsag} 8.03u {vdd} 18.03u {vdd})
Vload iload_ma 0 {iload0_ma}

.save v(vout) v(vref) v(vin) v(vgr) v(xdut.vg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2n
let vg_lock = v(vgr)[0]
set vg_lock = "$&vg_lock"
alterparam vg_start = $vg_lock
reset
tran 1n 18.03u
let back_us = 0 * time + 8.03
wrdata vinsag.txt v(vout) v(vref) v(vin) v(xdut.vg) back_us

* LOWEST VALUE
* VOUT - VREF over the 1 us before the sag; the dip is VOUT's fall below that
* level from the sag on; their difference is the lowest VOUT - VREF.
echo "measure: before_mv diff_mv vinsag.txt v(vout) v(vref) 2.03e-6 3.03e-6"
echo "measure: dip_mv dip_mv vinsag.txt v(vout) 2.03e-6 3.03e-6 18.03e-6"
echo "measure: low_mv difference before_mv dip_mv 1"

* OVERSHOOT ON THE RETURN
* the rise of VOUT from its level in the last 500 ns of the sag to its highest
* point from the start of VIN's return on, less that level's distance below
* VREF: the highest VOUT - VREF after the return (negative when VOUT stays
* below VREF).
echo "measure: sag_depth_mv diff_mv vinsag.txt v(vref) v(vout) 6.53e-6 7.03e-6"
echo "measure: return_rise_mv peak_mv vinsag.txt v(vout) 6.53e-6 7.03e-6 18.03e-6"
echo "measure: overshoot_mv difference return_rise_mv sag_depth_mv 1"

* RECOVERY
* from the end of VIN's return (8.03 us, VIN back at vdd) to the first 100 ns
* window from which every window stays within 12 mV of VREF; post subtracts
* figures only, so that time enters as the constant column back_us.
echo "measure: back_at_us settle_time_us vinsag.txt v(vout) v(vref) 8.03e-6 18.03e-6 100e-9 12"
echo "measure: vin_back_us mean_v vinsag.txt back_us 8.03e-6 18.03e-6"
echo "measure: recover_us difference back_at_us vin_back_us 1"
echo "measure: final_mv diff_mv vinsag.txt v(vout) v(vref) 17.03e-6 18.03e-6"
.endc
.end
