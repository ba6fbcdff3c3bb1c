.subckt revdtc_bias VIN VSS IBIAS NB NC PB PC PT

* REFERENCE
* The 1 uA diode on IBIAS, and three copies of its stack: the PT, PB and
* NB-through-PT legs. The pump's 1:10 ratios are set inside the pump, by
* its own reference units on the NB and PB lines.
* on-switch in each stack, so that the copies see the reference's VDS
XMRW rw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um2 at VOV ~0.2 V: gm/I ~10, copies matched to a few percent
XMR rm IBIAS rw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode, low VDSsat
XMRC IBIAS NC rm VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.4 ad=0.464 as=0.464 pd=3.78 ps=3.78

* PT LEG, the VDTC tail's own
* VDTC tail diode, fixed by the VDTC
XMT PT PT VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA sink, copy of the reference stack
XMTW tw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS tm IBIAS tw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTC PT NC tm VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.4 ad=0.464 as=0.464 pd=3.78 ps=3.78

* NB LEG
* 1 uA into the pump's nfet reference unit: a copy of the PT diode; the PC
* cascode keeps the pump's kicks on NB off the tail's line
XMNBS nbs PT VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBC NB PC nbs VIN sky130_fd_pr__pfet_01v8 w=2.4 l=0.4 ad=0.696 as=0.696 pd=5.38 ps=5.38

* PB LEG
* 1 uA sink, copy of the reference stack, out of the pump's pfet reference unit
XMBW bw VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBS bm IBIAS bw VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBC PB NC bm VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.4 ad=0.464 as=0.464 pd=3.78 ps=3.78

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
* The cascode lines close a loop, NC from PC from IBIAS, and the 0.26 uA legs
* slew their 1 pF for 3-5 us; alone, the block starts only once IBIAS has
* risen to VIN. While ks is high the loop is pushed to its operating point:
* NC up to ks less a VGS (0.7-0.85 V, below its value), PC down to a pfet
* threshold (above or near its value). NB, the end of the chain, clears ks
* and holds it at VSS: once started the circuit draws no current.
* ks follows the VIN ramp through 50 fF against ~5 fF of gates
XCKS ks VIN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* clears ks, 0.1 uA at NB's 0.6 V, 10 ns on 50 fF
XKC ks NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NC follower from VIN
XKNC VIN ks NC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PC clamp: the pfet stops at its threshold, the nfet is the switch
XKPD kx kx PC VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPC kx ks VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DECOUPLING
* 1.06 pF each, bottom plate on the rail
XCPT PT VIN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCPC PC VIN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCPB PB VIN sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCNC NC VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends
