.subckt revdtc_cp VIN VSS UP DNB NB NC PB PC VG
* Each way: ten unit stacks (source, switch, cascode), each on one strip of
* diffusion, and a reference unit, diode-connected on the bias line, at the
* centre of the same row: the 1:10 ratio is matched inside the cell. The
* switch sits between source and cascode. Off, the source drains only its own
* node, so no tail reaches VG; on, that node's charge is the excess a pulse
* carries. Stack nodes are shared diffusion with no metal: junctions as drawn,
* each side half the shape (gate edges counted, as the kit does).

* SINK, PULLS VG DOWN; NB carries 1 uA into the reference unit
* source W0.7 L0.7: W/L 1 for a VDSsat of ~0.1 V (90 % of its current 0.15 V
* from VSS), 0.5 um2, as small as the stack node's junction needs: the net
* charge near the rails goes with that node's capacitance
* switch W0.42 L0.2: minimum W; L as short as the ff_hot leakage allows (2 nA)
* cascode W1 L0.3: its VGS puts n1 at ~0.25 V; its node's share of the
* stack charge, against the source's W1.5 cascode, centres the net charge
XMNS0 n0a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW0 n0b UP n0a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC0 VG NC n0b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS1 n1a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW1 n1b UP n1a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC1 VG NC n1b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS2 n2a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW2 n2b UP n2a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC2 VG NC n2b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS3 n3a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW3 n3b UP n3a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC3 VG NC n3b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS4 n4a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW4 n4b UP n4a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC4 VG NC n4b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS5 n5a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW5 n5b UP n5a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC5 VG NC n5b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS6 n6a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW6 n6b UP n6a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC6 VG NC n6b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS7 n7a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW7 n7b UP n7a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC7 VG NC n7b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS8 n8a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW8 n8b UP n8a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC8 VG NC n8b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
XMNS9 n9a NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNW9 n9b UP n9a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNC9 VG NC n9b VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365
* reference unit, its switch held on by the cascode's gate line
XMNSR nra NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.1172 as=0.203 pd=1.065 ps=1.98
XMNWR nrb NC nra VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1608 as=0.1172 pd=1.365 ps=1.065
XMNCR NB NC nrb VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.1608 pd=2.58 ps=1.365

* SOURCE, PUSHES VG UP; PB carries 1 uA out of the reference unit
* source W1.4 L0.35: the sink's VDSsat at pfet mobility, the same area
* switch as the sink's; cascode W1.5 L0.3: a low triode drop with VG near
* VIN, and no more node than that needs
XMPS0 p0a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW0 p0b DNB p0a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC0 VG PC p0b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS1 p1a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW1 p1b DNB p1a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC1 VG PC p1b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS2 p2a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW2 p2b DNB p2a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC2 VG PC p2b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS3 p3a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW3 p3b DNB p3a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC3 VG PC p3b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS4 p4a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW4 p4b DNB p4a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC4 VG PC p4b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS5 p5a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW5 p5b DNB p5a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC5 VG PC p5b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS6 p6a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW6 p6b DNB p6a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC6 VG PC p6b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS7 p7a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW7 p7b DNB p7a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC7 VG PC p7b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS8 p8a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW8 p8b DNB p8a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC8 VG PC p8b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
XMPS9 p9a PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPW9 p9b DNB p9a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPC9 VG PC p9b VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
* reference unit, its switch held on by the cascode's gate line
XMPSR pra PB VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 ad=0.2188 as=0.406 pd=1.765 ps=3.38
XMPWR prb PC pra VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.2332 as=0.2188 pd=1.865 ps=1.765
XMPCR PB PC prb VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.2332 pd=3.58 ps=1.865
.ends
