.subckt revdtc VIN VSS VREF CLK IBIAS VOUT

* BLOCKS
Xbias VIN VSS IBIAS NB NC PB PC PT revdtc_bias
Xpre VIN VSS VREF VOUT_SENSE VINP VINN revdtc_pre
Xvdtc VIN VSS CLK VINP VINN PT UP DNB revdtc_vdtc
Xcp VIN VSS UP DNB NB NC PB PC VG revdtc_cp
Xpass VIN VG VOUT_ARRAY revdtc_pass

* OUTPUT STRAPS
* The load current leaves the array through this strap to the pin; drawn as a
* kit metal resistor so that the simulation carries its drop (0.047 ohm/sq,
* 20 um wide, 4 um long: 9 mohm, 0.2 mV at 20 mA)
Rvout VOUT_ARRAY VOUT sky130_fd_pr__res_generic_m4 w=20 l=4
* The preprocessing stage senses VOUT at the pin, on its own line; the tap is
* a kit metal resistor too, so that LVS proves where it joins
Rsense VOUT VOUT_SENSE sky130_fd_pr__res_generic_m4 w=1 l=2

.ends
