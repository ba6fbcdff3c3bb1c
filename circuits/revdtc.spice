.subckt revdtc VIN VSS VREF CLK IBIAS VOUT

* BLOCKS
Xbias VIN VSS IBIAS NB NC PB PC PT revdtc_bias
Xpre VIN VSS VREF VOUT VINP VINN revdtc_pre
Xvdtc VIN VSS CLK VINP VINN PT UP DNB revdtc_vdtc
Xcp VIN VSS UP DNB NB NC PB PC VG revdtc_cp
Xpass VIN VG VOUT revdtc_pass

* ROUTING BETWEEN BLOCKS
* VDTC to CP, 20 um of met1 each
Cw_up UP VSS 3f
Cw_dnb DNB VSS 3f
* CP to the pass array gate bus, 60 um of met2
Cw_vg VG VSS 8f
* VOUT sense line back to the follower gate, 80 um of met2
Cw_vout_sense VOUT VSS 10f
* bias lines across the core, 50 um of met1 each
Cw_nb NB VSS 6f
Cw_nc NC VSS 6f
Cw_pb PB VSS 6f
Cw_pc PC VSS 6f
Cw_pt PT VSS 6f
.ends
