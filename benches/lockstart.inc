* Start near lock: a replica of the pass cell on its own supply finds the gate
* voltage that gives iload0_ma at VOUT = VREF; the deck's first short run reads
* it into vg_start, and the main run starts from it.
Vrep vrep 0 {vdd}
Xrep vrep vgr drep revdtc_pass
Irep drep 0 {iload0_ma * 1m}
Erep vgr 0 drep vref 1000
* holds the replica loop below unity gain through Cc in the transient
Crep drep 0 1u
.param vg_start=1.0
.ic v(xdut.vg)={vg_start} v(vout)={vref + vout_offset}
