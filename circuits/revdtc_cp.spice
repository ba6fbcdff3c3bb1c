.subckt revdtc_cp VIN VSS UP DNB NB NC PB PC VG

* SINK, PULLS VG DOWN
* switch at the rail end, the pin load limit
XMNW nx UP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA, 10 units of the reference diode
* Units of 1 um2 in strong inversion set the matching. More area costs
* more tail charge, the source node's charge that returns through VG
* after each pulse and is clipped near the rails.
XMNS ny NB nx VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascode, 10 units, low VDSsat
XMNC VG NC ny VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.4 m=10 ad=0.464 as=0.464 pd=3.78 ps=3.78

* SOURCE, PUSHES VG UP
* switch at the rail end, the pin load limit
XMPW px DNB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA, 10 units of the PB leg; same area as the sink, so that the
* two tail charges cancel at mid-rail
XMPS py PB px VIN sky130_fd_pr__pfet_01v8 w=1 l=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode, 10 units, low VDSsat
XMPC VG PC py VIN sky130_fd_pr__pfet_01v8 w=2.4 l=0.4 m=10 ad=0.696 as=0.696 pd=5.38 ps=5.38

* WIRE LOADS
* 30 um of met1 to the pass gate
Cw_vg VG VSS 6f
* stack nodes, 5 um each
Cw_nx nx VSS 1f
Cw_ny ny VSS 1f
Cw_px px VSS 1f
Cw_py py VSS 1f
.ends
