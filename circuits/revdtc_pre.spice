.subckt revdtc_pre VIN VSS VREF VOUT VINP VINN
* FOLLOWERS
* 8 x 5/2 fingers, ABBA with XFN
* weak inversion: gm/I near 25/V
* 80 um2: 0.6 mV sigma each
XFP VIN VREF VINP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XFN VIN VOUT VINN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* DIODE LOADS
* 2 x 1.5/8 fingers, ABBA with XDN
* strong inversion: gm_D near gm_F/3, K_PRE 0.67
* sets 2.6 uA a branch at VREF 1.2
XDP VINP VINP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=8 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XDN VINN VINN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=8 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
.ends
