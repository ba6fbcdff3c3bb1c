.subckt revdtc_bias VIN VSS IBIAS NB NC PB PC PT

* REFERENCE
* The 1 uA diode is one unit of the CP sink stack, so the sink copies it
* with no mirror between them. The PB leg is mirrored once from it, so the
* reference's own mismatch is common to up and down and cancels.
* replica of the CP switch, 10x its L/W
XMRW rw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit of the CP sink, 1 um2 at VOV ~0.2 V: gm/I ~10 against ~15 in
* moderate inversion, and VDSsat still fits 0.3 V of VG
XMR rm IBIAS rw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* unit of the CP cascode
XMRC IBIAS NC rm VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.4 ad=0.464 as=0.464 pd=3.78 ps=3.78
* NB filter, ~80 kohm into 1 pF, no DC current
* Sink switching kicks NB. The filter keeps those kicks off IBIAS, which
* the PT and PB sinks mirror. L 4, not longer, so it still conducts at
* ss_cold.
XMRF IBIAS VIN NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PT LEG
* VDTC tail diode, fixed by the VDTC
XMT PT PT VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA sink, copy of the reference stack
XMTW tw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS tm IBIAS tw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTC PT NC tm VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.4 ad=0.464 as=0.464 pd=3.78 ps=3.78

* PC LEG
* 0.26 uA, VIN-PC = cascode VSG plus the unit's VSDsat and ~0.1 V
XMPCD PC PC VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ~0.25 uA sink, not critical
XMPCS PC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NC LEG
* 0.26 uA, copy of the PC diode
XMNCS NC PC VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NC at VGS of cascode plus the unit's VDSsat, ~0.2 V: an L 30 diode as two
* L 15 halves in series, since the model stops at L 20
XMNCD NC NC ncx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNCE ncx NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP
* ks follows the VIN ramp through its capacitor and holds PB and PC low until
* NB is up. Pulled below their final values, the pfet diodes recover fast,
* which their 0.26-1 uA sinks alone would take several microseconds to do.
XCKS ks VIN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* clears ks once NB is up, then holds it low
XKC ks NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-downs, off in operation
XKPB PB ks VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPC PC ks VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PB LEG
* 1 uA sink, copy of the reference stack; its 1 um2 against the pump's
* 10 um2 is half the up/down mismatch budget
XMBW bw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBS bm IBIAS bw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBC PB NC bm VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.4 ad=0.464 as=0.464 pd=3.78 ps=3.78
* replica of the CP switch, 10x its L/W
XMPBW pbs VSS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit of the CP source, 1 um2 at VOV ~0.18 V, the other half of the
* mismatch; the kit scales nfet mismatch up at narrow W, pfet not
XMPB pbm PB pbs VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit of the CP cascode
XMPBC PB PC pbm VIN sky130_fd_pr__pfet_01v8 w=2.4 l=0.4 ad=0.696 as=0.696 pd=5.38 ps=5.38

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
