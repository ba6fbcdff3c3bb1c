.subckt revdtc_vdtc VIN VSS CLK VINP VINN PT UP DNB
* TAIL
* 8 copies of the PT diode, 8 uA
XMT TAIL PT VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* INPUT PAIR
* 150 um2 a side: sigma 0.9 mV, 1.3 pF
* W/L 600 at 4 uA: weak inversion, gm/I 20/V; bulk on VIN lifts TAIL for pair VSD
* drawn as 8 fingers of 37.5 um a side, ABBA BAAB
XPP DRP VINP TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XPN DRN VINN TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
* FOLDING MIRRORS 1:1
* 50 um2, Vov ~0.2 V: 0.4 mV input-referred
* output drain swings to VSS each cycle: no series switch, no idle current
* drawn as 4 fingers of 1.25 um each in two rows, DP DN OP ON OP ON DP DN over
* ON OP DN DP DN DP ON OP: common centroid in x and y
XDP DRP DRP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOP VTP DRP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDN DRN DRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XON VTN DRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* TIMING CAPACITORS
* 39 fF of the ~90 fF C_T, bottom plate on VIN; the drawn node adds 20 fF of
* wiring, so T_MIN stays within 25 ns at ss_cold
XCP VTP VIN sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XCN VTN VIN sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
* RESET SWITCHES
* 90 fF to VIN in < 1 ns
XRP VTP RSTB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN VTN RSTB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SKEWED INVERTERS
* trip ~0.95 V below VIN; 1 um2, 0.35 mV input-referred
XKPP SP VTP VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak nfet, crowbar < 2 uA
XKNP SP VTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKPN SN VTN VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKNN SN VTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* EDGE BUFFERS
* square the detector edge; minimum size, 2:1 p/n
XBP1 SPB SP VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN1 SPB SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP2 SP2 SPB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN2 SP2 SPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP3 SNB SN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN3 SNB SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP4 SN2 SNB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN4 SN2 SNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* BOTH CROSSED
* NAND2, low once both nodes crossed; minimum size
XAP1 X SN2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAP2 X SP2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN1 X SN2 XA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN2 XA SP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* OVERLAP DELAY
* slow fall through a weak nfet, then a skewed restoring inverter: 1.3-3.2 ns drawn
XDP1 D1 X VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN1 D1 X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2 D2 D1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak long nfet: sets the overlap; L 3, not 4, since the pump's up/down spread
* acts over it; L 2 left the light-load damping under 45 deg at ss_cold
XDN2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP3 D3 D2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* weak nfet: early trip, little crowbar
XDN3 D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP4 DONEB D3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDN4 DONEB D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* UP GATE
* NAND3 of evaluate, VTN crossed, not done; nfets 1 um for the stack
XUP1 UPB EV VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUP2 UPB SN2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUP3 UPB DONEB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XUN1 UPB SN2 UA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN2 UA DONEB UB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN3 UB EV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* UP driver, CP nfet switch gate
XUO1 UP UPB VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XUO2 UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
* DN GATE
* NAND3 of evaluate, VTP crossed, not done; drives CP pfet gate
XDNP1 DNB EV VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNP2 DNB SP2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNP3 DNB DONEB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNN1 DNB SP2 DA VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XDNN2 DA DONEB DB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XDNN3 DB EV VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* CLOCK ANTENNA DIODE
* kit default 0.45 x 0.45 um at the CLK pin: a long CLK route on metal3 would
* otherwise charge the buffer's 0.29 um2 of gate beyond the antenna ratio
XDA VSS CLK sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
* CLOCK BUFFER
* small load on the 200 ohm line; wide pfet, CKB's rise ends the evaluation
XCK1 CKB CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCK2 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK3 CK CKB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCK4 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RESET MINIMUM
* CKB's fall reaches the NOR3 1-3 ns late (drawn): with both nodes still high
* at a CLK rise (tail off or starting) the reset would otherwise be a 0.3 ns runt
* minimum inverter into the delay
XMD1 CD1 CKB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 CD1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum pfet, only the slow fall matters
XMD3 CD2 CD1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak long nfet: sets the delay; L 2, since the drawn CD2 doubles it
XMD4 CD2 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD5 CD3 CD2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* weak nfet: early trip
XMD6 CD3 CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* restoring inverter, 2:1 p/n
XMD7 CKBD CD3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD8 CKBD CD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RESET LATCH
* self-timed: reset from CLK rise until both detectors read high nodes
* S: NOR3 of the delayed CKB and both detectors; wider pfets for the series stack
XSP1 SA CKBD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 SB SN2 SA VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 S SP2 SB VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 S CKBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2 S SN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3 S SP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* EVB: NOR2 of S and EV; minimum size
XLP1 LA S VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLP2 EVB EV LA VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN1 EVB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN2 EVB EV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* EV: NOR2 of CKB and EVB; evaluate, cleared as CLK falls
* wide pfets: EV drives both NAND3s
XEP1 EA CKB VIN VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XEP2 EV EVB EA VIN sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* wide nfet: clears EV and its drawn 19 fF within 0.2 ns of CLK's fall
XEN1 EV CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XEN2 EV EVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RSTB: NAND2 of CK and EVB; drives both reset pfets, 1 um each side
XRP1 RSTB CK VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 RSTB EVB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1 RSTB CK RA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 RA EVB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
