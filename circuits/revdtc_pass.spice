.subckt revdtc_pass VIN VG VOUT
* PASS DEVICE
* 240 x 5/0.15 fingers, 1200 um
* 20 mA ss_hot at VG 0.62 V
* wide: dVSG 1-10 mA near 200 mV
* ff_hot leakage 45 uA at VSG 0.15
* junctions per finger on shared diffusion, as drawn
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=240 ad=0.825 as=0.825 pd=5.33 ps=5.33
* COUPLING CAPACITOR
* 10 x 20x20 um units, 8.1 pF
* coupling 0.84 over C_gate 1.3 pF
XCC VG VOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10
.ends
