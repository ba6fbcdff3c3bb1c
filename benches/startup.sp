* startup: VIN ramps from 0 to vdd in 2 us at 1 mA; worst 100 ns average of
* |VOUT - VREF| from 15 us on, and the time from which every 100 ns average stays within 12 mV
.include ../circuits/revdtc.spice
.include regulator.inc
.param vdd=1.8
.param vref=1.2

Vvin vsrc 0 pwl(0 0 2u {vdd})
Vload iload_ma 0 1

.save v(vout) v(vref) v(vin)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 20u
wrdata startup.txt v(vout) v(vref)
echo "measure: err_mv track_mv startup.txt v(vout) v(vref) 15e-6 20e-6 100e-9"
echo "measure: settle_time_us settle_time_us startup.txt v(vout) v(vref) 0 20e-6 100e-9 12"
.endc
.end
