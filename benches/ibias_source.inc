* Bench bias reference: the bench's 1 uA, mirrored into IBIAS by kit devices,
* as a chip's bias generator would give it. IBIAS can never rise above VIN, and
* with VIN at zero it gives nothing.
.subckt bench_ibias VIN IBIAS
* the bench's reference current into a grounded nfet diode, so its own node
* stays near one VGS
Iref 0 nref 1u
XMN1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 nfet copy pulls the same current from the pfet diode on VIN
XMN2 pref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet mirror on VIN, 1:1; long L for output resistance, W for a low VSG so
* that IBIAS (about 0.9 V at ss_cold) keeps it saturated down to 1.62 V
XMP1 pref pref VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 IBIAS pref VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bond and trace to the IP's pin
Cpin IBIAS 0 0.5p
.ends
