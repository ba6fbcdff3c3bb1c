.subckt revdtc_bias VIN VSS IBIAS NB NC PB PC PT

* REFERENCE
* The 1 uA diode is a unit of the CP sink stack itself, so NB needs no
* mirror of its own and the sink copies it at the same drain voltages.
* replica of the CP switch, 10x its L/W
XMRW rw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit of the CP sink
XMR rm IBIAS rw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* unit of the CP cascode
XMRC IBIAS NC rm VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.25 ad=0.232 as=0.232 pd=2.18 ps=2.18
* NB filter, ~250 kohm into 1 pF
* Sink switching kicks NB. The filter keeps those kicks off IBIAS, which
* the PT and PB sinks mirror, so the VDTC tail never sees them.
XMRF IBIAS VIN NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PT LEG
* VDTC tail diode, fixed by the VDTC
XMT PT PT VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA sink, copy of the reference stack
XMTW tw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS tm IBIAS tw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTC PT NC tm VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.25 ad=0.232 as=0.232 pd=2.18 ps=2.18

* PC LEG
* 0.25 uA, sets VIN-PC to VSG of cascode plus ~0.2 V
XMPCD PC PC VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ~0.25 uA sink, not critical
XMPCS PC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NC LEG
* 0.25 uA, copy of the PC diode
XMNCS NC PC VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NC at VGS of cascode plus the unit's VDSsat, ~0.2 V: an L 30 diode as two
* L 15 halves in series, since the model stops at L 20
XMNCD NC NC ncx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNCE ncx NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP
* ks follows the VIN ramp through its capacitor and holds PB and PC low until
* NB is up. Pulled below their final values, the pfet diodes recover fast,
* which their 0.25-1 uA sinks alone would take several microseconds to do.
XCKS ks VIN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* clears ks once NB is up, then holds it low
XKC ks NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-downs, off in operation
XKPB PB ks VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPC PC ks VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PB LEG
* 1 uA sink, copy of the reference stack
XMBW bw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBS bm IBIAS bw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBC PB NC bm VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.25 ad=0.232 as=0.232 pd=2.18 ps=2.18
* replica of the CP switch, 10x its L/W
XMPBW pbs VSS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit of the CP source
XMPB pbm PB pbs VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit of the CP cascode
XMPBC PB PC pbm VIN sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98

* DECOUPLING
* 1.06 pF each, bottom plate on the rail
XCPT PT VIN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCPC PC VIN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCPB PB VIN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCNC NC VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* WIRE LOADS
* 100 um of met1 per bias line to the CP and VDTC
Cw_pt PT VSS 20f
Cw_pc PC VSS 20f
Cw_pb PB VSS 20f
Cw_nb NB VSS 20f
Cw_nc NC VSS 20f
* 20 um inside the block
Cw_ibias IBIAS VSS 5f
Cw_rw rw VSS 2f
Cw_rm rm VSS 2f
Cw_tw tw VSS 2f
Cw_tm tm VSS 2f
Cw_bw bw VSS 2f
Cw_bm bm VSS 2f
Cw_pbs pbs VSS 2f
Cw_pbm pbm VSS 2f
Cw_ks ks VSS 2f
Cw_ncx ncx VSS 1f
.ends
