# PROCEDURES

proc fail {msg} {
    puts stderr "revdtc_vdtc.tcl: ERROR: $msg"
    exit 1
}

# a coordinate in um on the 5 nm grid
proc g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# a square of half-size h around (x, y)
proc sq {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# straight wires: horizontal at y, or vertical at x, of width w
proc hw {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# contacts centred on (x, y): li to metal1, and vias 1 to 3
proc mc {x y} {
    sq li $x $y 0.085
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    sq mcon $x $y 0.085
}
proc v1 {x y} {
    sq m1 $x $y 0.16
    sq m2 $x $y 0.16
    sq via1 $x $y 0.13
}
proc v2 {x y} {
    sq m2 $x $y 0.19
    sq m3 $x $y 0.18
    sq via2 $x $y 0.14
}
proc v3 {x y} {
    sq m3 $x $y 0.21
    sq m4 $x $y 0.18
    sq via3 $x $y 0.16
}

# a kit device with its origin at (x, y); identical devices share one generated cell
proc dev {name gen x y params {orient 0}} {
    global made
    set key "$gen $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gen {*}$params]
        if {[cellname list exists $made($key)] == 0} {fail "the generator $gen failed for $name"}
    }
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $made($key) child 0um 0um parent [g $x]um [g $y]um
    } else {
        getcell $made($key) $orient child 0um 0um parent [g $x]um [g $y]um
    }
    identify $name
}

# a straight tap strip from x1 to x2 at y, under a metal1 rail of width w
proc tapstrip {kind x1 x2 y w} {
    if {$kind eq "p"} {set ct psc; set df psd} else {set ct nsc; set df nsd}
    rect $df [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $ct $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    hw m1 [expr {$x1 - 0.1}] [expr {$x2 + 0.1}] $y $w
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc port {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

# side pins of a logic device sit this far from its centre, clear of its gate pads
proc pinoff {l} {
    return [expr {$l / 2.0 + 0.645}]
}

# x of each device of a half row, outward from the axis (sgn -1 goes left), drains outermost
# so that the halves mirror; returns the rows with x and side appended, and the far edge
proc logic_place {list sgn} {
    set edge [expr {$sgn * 0.375}]
    set placed {}
    foreach row $list {
        set p [pinoff [lindex $row 2]]
        set x [expr {$edge + $sgn * $p}]
        lappend placed [concat $row $x [expr {$sgn < 0 ? "l" : "r"}]]
        set edge [expr {$x + $sgn * ($p + 0.75)}]
    }
    return [list $placed $edge]
}

# one logic device (nf 1, pads top and bottom); drain and source jog out sideways in metal1,
# to the rail or to a channel pin; returns the channel pins as {net x y kind}
proc logic_dev {name type w l d gate s x y side} {
    global yvin yvss
    set gen [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    dev $name $gen $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 1]
    if {$type eq "p"} {
        set rail VIN
        set ypad [expr {$y - $w / 2.0 - 0.32}]
        set yfree [expr {$y + $w / 2.0 + 0.32}]
        # unused pad: grown to metal1's minimum area
        if {$l < 0.4} {rect m1 [expr {$x - 0.145}] [expr {$yfree - 0.115}] [expr {$x + 0.145}] [expr {$yfree + 0.245}]}
    } else {
        set rail VSS
        set ypad [expr {$y + $w / 2.0 + 0.275}]
        set yfree [expr {$y - $w / 2.0 - 0.275}]
        if {$l < 0.4} {rect m1 [expr {$x - 0.145}] [expr {$yfree - 0.245}] [expr {$x + 0.145}] [expr {$yfree + 0.115}]}
        # gate via stack: above the pad, clear of drain and source
        rect m1 [expr {$x - 0.145}] [expr {$ypad - 0.115}] [expr {$x + 0.145}] [expr {$ypad + 0.41}]
        set ypad [expr {$ypad + 0.25}]
    }
    set c [expr {$l / 2.0 + 0.145}]
    set p [pinoff $l]
    if {$side eq "l"} {set left $d; set right $s} else {set left $s; set right $d}
    set pins [list [list $gate $x $ypad $type]]
    foreach net [list $left $right] sgn {-1 1} {
        set xp [expr {$x + $sgn * $p}]
        hw m1 [expr {$x + $sgn * $c}] [expr {$xp + $sgn * 0.13}] $y 0.23
        if {$net ne $rail} {
            lappend pins [list $net $xp $y $type]
        } elseif {$type eq "p"} {
            vw m1 $xp [expr {$y - 0.115}] $yvin 0.26
        } else {
            vw m1 $xp [expr {$y + 0.115}] $yvss 0.26
        }
    }
    return $pins
}

proc main {} {
    global yvin yvss
    file delete -force build/layout/revdtc_vdtc.gds
    drc off
    snap internal
    load revdtc_vdtc -silent
    box values 0 0 0 0

    # FLOOR PLAN
    # bottom to top: logic (n row, channel, p row), timing capacitors, mirror row, input pair
    # and tail; x = 0 is the axis, the VINP/DRP/VTP side left, VINN/DRN/VTN right
    set xout 97.0      ;# VSS spines
    set xvin 95.5      ;# VIN spines
    set xdrop 10.2     ;# VTP, VTN drops: 1.34 um clear of the capacitors
    set pitch 0.75     ;# channel tracks
    set yvss 0.0
    set ynr 2.05

    # LOGIC DEVICES
    # name w l drain gate source, from the axis outward. Reset switches, detectors and edge
    # buffers mirror about the axis; then the DN gate, both-crossed NAND and overlap delay
    # left, the UP gate, EV gate, clock buffer, RSTB, EVB and S gates and reset minimum right
    set pleft {
        {XRP 2 0.15 VTP RSTB VIN} {XKPP 4 0.25 SP VTP VIN} {XBP1 0.84 0.15 SPB SP VIN}
        {XBP2 0.84 0.15 SP2 SPB VIN}
        {XDNP1 1 0.15 DNB EV VIN} {XDNP2 1 0.15 DNB SP2 VIN} {XDNP3 1 0.15 DNB DONEB VIN}
        {XAP2 0.84 0.15 X SP2 VIN} {XAP1 0.84 0.15 X SN2 VIN}
        {XDP1 0.42 0.15 D1 X VIN} {XDP2 0.42 0.15 D2 D1 VIN} {XDP3 0.84 0.15 D3 D2 VIN}
        {XDP4 0.84 0.15 DONEB D3 VIN}
    }
    set pright {
        {XRN 2 0.15 VTN RSTB VIN} {XKPN 4 0.25 SN VTN VIN} {XBP3 0.84 0.15 SNB SN VIN}
        {XBP4 0.84 0.15 SN2 SNB VIN}
        {XUP1 0.84 0.15 UPB EV VIN} {XUP2 0.84 0.15 UPB SN2 VIN} {XUP3 0.84 0.15 UPB DONEB VIN}
        {XUO1 1.5 0.15 UP UPB VIN}
        {XEP2 1.5 0.15 EV EVB EA} {XEP1 1.5 0.15 EA CKB VIN}
        {XCK1 1.5 0.15 CKB CLK VIN} {XCK3 0.84 0.15 CK CKB VIN}
        {XRP1 1 0.15 RSTB CK VIN} {XRP2 1 0.15 RSTB EVB VIN}
        {XLP2 0.84 0.15 EVB EV LA} {XLP1 0.84 0.15 LA S VIN}
        {XSP3 1 0.15 S SP2 SB} {XSP2 1 0.15 SB SN2 SA} {XSP1 1 0.15 SA CKBD VIN}
        {XMD1 0.42 0.15 CD1 CKB VIN} {XMD3 0.42 0.15 CD2 CD1 VIN} {XMD5 0.84 0.15 CD3 CD2 VIN}
        {XMD7 0.84 0.15 CKBD CD3 VIN}
    }
    set nleft {
        {XKNP 0.42 4 SP VTP VSS} {XBN1 0.42 0.15 SPB SP VSS} {XBN2 0.42 0.15 SP2 SPB VSS}
        {XDNN3 1.5 0.15 DB EV VSS} {XDNN2 1.5 0.15 DA DONEB DB} {XDNN1 1.5 0.15 DNB SP2 DA}
        {XAN2 0.84 0.15 XA SP2 VSS} {XAN1 0.84 0.15 X SN2 XA}
        {XDN1 0.42 0.15 D1 X VSS} {XDN2 0.42 4 D2 D1 VSS} {XDN3 0.42 1 D3 D2 VSS}
        {XDN4 0.42 0.15 DONEB D3 VSS}
    }
    set nright {
        {XKNN 0.42 4 SN VTN VSS} {XBN3 0.42 0.15 SNB SN VSS} {XBN4 0.42 0.15 SN2 SNB VSS}
        {XUN3 1 0.15 UB EV VSS} {XUN2 1 0.15 UA DONEB UB} {XUN1 1 0.15 UPB SN2 UA}
        {XUO2 0.75 0.15 UP UPB VSS}
        {XEN2 0.42 0.15 EV EVB VSS} {XEN1 1.5 0.15 EV CKB VSS}
        {XCK2 0.42 0.15 CKB CLK VSS} {XCK4 0.42 0.15 CK CKB VSS}
        {XRN1 1 0.15 RSTB CK RA} {XRN2 1 0.15 RA EVB VSS}
        {XLN2 0.42 0.15 EVB EV VSS} {XLN1 0.42 0.15 EVB S VSS}
        {XSN3 0.42 0.15 S SP2 VSS} {XSN2 0.42 0.15 S SN2 VSS} {XSN1 0.42 0.15 S CKBD VSS}
        {XMD2 0.42 0.15 CD1 CKB VSS} {XMD4 0.42 2 CD2 CD1 VSS} {XMD6 0.42 1 CD3 CD2 VSS}
        {XMD8 0.42 0.15 CKBD CD3 VSS}
    }

    # CHANNEL TRACKS
    # one metal2 track a net between the rows; VTP and VTN share the top one, each other net
    # takes the first track free over its span. Pins' x come from the placement alone.
    set xpins [list [list VTP [expr {-$xdrop}]] [list VTN $xdrop]]
    foreach {type list sgn} [list p $pleft -1 p $pright 1 n $nleft -1 n $nright 1] {
        lassign [logic_place $list $sgn] placed xend($type$sgn)
        lappend rows($type) {*}$placed
        set rail [expr {$type eq "p" ? "VIN" : "VSS"}]
        foreach row $placed {
            lassign $row name w l d gate s x side
            set p [pinoff $l]
            if {$side eq "l"} {set left $d; set right $s} else {set left $s; set right $d}
            lappend xpins [list $gate $x]
            if {$left ne $rail} {lappend xpins [list $left [expr {$x - $p}]]}
            if {$right ne $rail} {lappend xpins [list $right [expr {$x + $p}]]}
        }
    }
    foreach pin $xpins {
        lassign $pin net x
        if {![info exists lo($net)]} {set lo($net) $x; set hi($net) $x}
        set lo($net) [expr {min($lo($net), $x)}]
        set hi($net) [expr {max($hi($net), $x)}]
    }
    set ends {-1e9}
    foreach item [lsort -real -index 1 [lmap net [array names lo] {list $net $lo($net)}]] {
        set net [lindex $item 0]
        if {$net eq "VTP" || $net eq "VTN"} {set track($net) 0; continue}
        set t 1
        while {$t < [llength $ends] && [lindex $ends $t] + 1.0 > $lo($net)} {incr t}
        if {$t == [llength $ends]} {lappend ends $hi($net)} else {lset ends $t $hi($net)}
        set track($net) $t
    }
    set ntracks [llength $ends]
    set y0 [expr {$ynr + 1.9 + ($ntracks - 1) * $pitch}]
    set ypr [expr {$y0 + 3.2}]
    set yvin [expr {$ypr + 3.3}]
    foreach net [array names track] {set ytrack($net) [expr {$y0 - $track($net) * $pitch}]}

    # LOGIC ROWS
    set pins {}
    foreach type {p n} y [list $ypr $ynr] {
        foreach row $rows($type) {
            lassign $row name w l d gate s x side
            lappend pins {*}[logic_dev $name $type $w $l $d $gate $s $x $y $side]
        }
    }
    # p pins drop in metal1, n pins rise in metal3 from a via stack
    foreach pin $pins {
        lassign $pin net x base kind
        set yt $ytrack($net)
        if {$kind eq "p"} {
            vw m1 $x $base [expr {$yt - 0.2}] 0.26
            v1 $x $yt
        } else {
            v1 $x $base
            v2 $x $base
            vw m3 $x $base [expr {$yt + 0.2}] 0.36
            v2 $x $yt
            # output and clock ports: the stub goes on down to the cell's lower edge
            if {$net in {CLK UP DNB} && ![info exists portx($net)]} {
                set portx($net) $x
                vw m3 $x $base [expr {$yvss - 1.0}] 0.36
            }
        }
    }
    foreach net [array names track] {
        hw m2 [expr {$lo($net) - 0.25}] [expr {$hi($net) + 0.25}] $ytrack($net) 0.38
    }

    # LOGIC RAILS AND WELL
    tapstrip p [expr {-$xout - 0.2}] [expr {$xout + 0.2}] $yvss 0.6
    tapstrip n [expr {$xend(p-1) - 0.5}] [expr {$xend(p1) + 0.5}] $yvin 0.6
    hw m1 [expr {-$xvin - 0.5}] [expr {$xvin + 0.5}] $yvin 0.6
    rect nwell [expr {$xend(p-1) - 1.2}] [expr {$ypr - 2.9}] [expr {$xend(p1) + 1.2}] [expr {$yvin + 0.7}]

    # TIMING CAPACITORS
    # side by side, mirror images: bottom-plate vias face each other, bottom plates (metal3,
    # VIN) go down to the VIN rail, top plates (metal4) reach out to the drops
    set cw 4.2         ;# capacitor side, as in the schematic
    set ycap [expr {$yvin + 4.2}]
    dev XCP sky130_fd_pr__cap_mim_m3_1 -5.0 $ycap [list w $cw l $cw]
    dev XCN sky130_fd_pr__cap_mim_m3_1 5.0 $ycap [list w $cw l $cw] h
    foreach sgn {-1 1} {
        hw m4 [expr {$sgn * ($xdrop + 0.18)}] [expr {$sgn * (4.5 + $cw/2.0)}] $ycap 1.0
        v3 [expr {$sgn * $xdrop}] $ycap
        vw m3 [expr {$sgn * 5.0}] $yvin [expr {$ycap - $cw/2.0}] 1.0
        v2 [expr {$sgn * 5.0}] $yvin
        v1 [expr {$sgn * 5.0}] $yvin
    }

    # FOLDING MIRRORS
    # one row of 18 fingers W 1.25 / L 10, 4 a device, each pair of fingers a drain between
    # two VSS sources: dummy DP DN OP ON ON OP DN DP dummy. DP, OP gates from the top, DN, ON
    # from the bottom. Tracks mirror about the row: DRP, VSS, VTP above, DRN, VSS, VTN below.
    set ym [expr {$ycap + 8.1}]
    set dxm 10.29
    dev XMIR sky130_fd_pr__nfet_01v8_lvt 0 $ym {w 1.25 l 10 nf 18 guard 0 topc 1 botc 1 polycov 30 viagate 30}
    set units {DP DN OP ON ON OP DN DP}
    array set dnet {DP DRP OP VTP DN DRN ON VTN}
    array set ty {DRP 1.6 VTP 3.9 DRN -1.6 VTN -3.9}
    set tvss 2.7
    set xm0 [expr {-9 * $dxm}]
    for {set k 0} {$k <= 18} {incr k} {
        set x [expr {$xm0 + $k * $dxm}]
        if {$k % 2 == 1 || $k == 0 || $k == 18} {
            # source: to both VSS tracks
            vw m1 $x [expr {$ym - $tvss - 0.2}] [expr {$ym + $tvss + 0.2}] 0.26
            v1 $x [expr {$ym + $tvss}]
            v1 $x [expr {$ym - $tvss}]
        } else {
            set net $dnet([lindex $units [expr {$k / 2 - 1}]])
            set yt [expr {$ym + $ty($net)}]
            vw m1 $x $ym [expr {$yt + ($ty($net) > 0 ? 0.2 : -0.2)}] 0.26
            v1 $x $yt
        }
    }
    for {set f 0} {$f < 18} {incr f} {
        set x [expr {$xm0 + ($f + 0.5) * $dxm}]
        if {$f == 0 || $f == 17} {
            # dummy gate: VSS
            vw m1 $x [expr {$ym + 0.9}] [expr {$ym + $tvss + 0.2}] 0.26
            v1 $x [expr {$ym + $tvss}]
        } elseif {[lindex $units [expr {($f - 1) / 2}]] in {DP OP}} {
            vw m1 $x [expr {$ym + 0.9}] [expr {$ym + 1.8}] 0.26
            v1 $x [expr {$ym + 1.6}]
        } else {
            vw m1 $x [expr {$ym - 0.9}] [expr {$ym - 1.8}] 0.26
            v1 $x [expr {$ym - 1.6}]
        }
    }
    # equal spans a side: DRP, DRN over the outer gates, VTP, VTN over the OP drains (ON inside);
    # VSS 0.8 um clear of DRP, DRN and 0.9 um of VTP, VTN
    set xdr [expr {7.5 * $dxm + 0.3}]
    set xvt [expr {3 * $dxm + 0.3}]
    foreach net {DRP DRN} {hw m2 [expr {-$xdr}] $xdr [expr {$ym + $ty($net)}] 0.3}
    foreach net {VTP VTN} {hw m2 [expr {-$xvt}] $xvt [expr {$ym + $ty($net)}] 0.3}
    # VSS tracks; the outer pair shields VTP and VTN from the pair's gate lines
    foreach yt [list [expr {$ym + $tvss}] [expr {$ym - $tvss}] [expr {$ym + 5.0}] [expr {$ym - 5.0}]] {
        hw m2 [expr {-$xout - 0.2}] [expr {$xout + 0.2}] $yt 0.3
        foreach sgn {-1 1} {
            v2 [expr {$sgn * $xout}] $yt
            if {abs($yt - $ym) < 4.0} {
                mc [expr {$sgn * 93.5}] $yt
                v1 [expr {$sgn * 93.5}] $yt
            }
        }
    }
    # p-tap guard ring
    box values -93.5um [g [expr {$ym - 4.7}]]um 93.5um [g [expr {$ym + 4.7}]]um
    sky130::subconn_guard_draw

    # VTP AND VTN DROPS
    # equal lengths: both from the VTP track's height down to the channel's top track
    foreach sgn {-1 1} net {VTP VTN} {
        set x [expr {$sgn * $xdrop}]
        vw m3 $x [expr {$ym + 4.1}] [expr {$ytrack(VTP) - 0.2}] 0.36
        v2 $x [expr {$ym + $ty($net)}]
        v2 $x $ytrack(VTP)
    }

    # INPUT PAIR
    # 18 fingers W 37.5 / L 0.5: dummy, 8 two-finger units ABBA BAAB (A = XPP, B = XPN), dummy;
    # 8 fingers a device, 300 um. Each unit's drain lies between two TAIL sources shared with its
    # neighbours. The pattern turns into itself, A for B, under a half turn about the centre, as
    # do the straps (DRP above TAIL, drop left; DRN below, drop right) and gates (A top, B bottom).
    # Contacts over the middle 45 % of each finger: less drain-to-TAIL wiring capacitance.
    set punits {A B B A B A A B}
    set nu [llength $punits]
    set nfp [expr {2 * $nu + 2}]
    set wp [expr {300.0 / $nu}]        ;# a device's 300 um over its nu fingers
    set hp [expr {$wp / 2.0}]          ;# half a finger
    set yp [expr {$ym + 7.81 + $hp}]   ;# the well's edge 6.3 um above the mirror row's axis
    set dxp 0.79
    set xr 12.5                        ;# n-tap ring's sides: pair centre 12.5 um from a tap (LU.3)
    dev XPAIR sky130_fd_pr__pfet_01v8_lvt 0 $yp [list w $wp l 0.5 nf $nfp guard 0 topc 1 botc 1 diffcov 45 viasrc 45 viadrn 45]
    set xp0 [expr {-$nfp / 2.0 * $dxp}]
    set xa -1e9
    set xb 1e9
    for {set k 0} {$k <= $nfp} {incr k} {
        set x [expr {$xp0 + $k * $dxp}]
        if {$k % 2 == 1 || $k == 0 || $k == $nfp} {
            v1 $x $yp
        } elseif {[lindex $punits [expr {$k / 2 - 1}]] eq "A"} {
            v1 $x [expr {$yp + 1.6}]
            set xa [expr {max($xa, $x)}]
        } else {
            v1 $x [expr {$yp - 1.6}]
            set xb [expr {min($xb, $x)}]
        }
    }
    set yg [expr {$hp + 0.76}]         ;# gate lines
    for {set f 1} {$f <= 2 * $nu} {incr f} {
        set x [expr {$xp0 + ($f + 0.5) * $dxp}]
        if {[lindex $punits [expr {($f - 1) / 2}]] eq "A"} {
            rect m1 [expr {$x - 0.23}] [expr {$yp + $hp + 0.205}] [expr {$x + 0.23}] [expr {$yp + $hp + 0.92}]
            v1 $x [expr {$yp + $yg}]
        } else {
            rect m1 [expr {$x - 0.23}] [expr {$yp - $hp - 0.92}] [expr {$x + 0.23}] [expr {$yp - $hp - 0.205}]
            v1 $x [expr {$yp - $yg}]
        }
    }
    # dummy gates: to the outer TAIL columns
    foreach k [list 0 $nfp] f [list 0 [expr {$nfp - 1}]] {
        set x [expr {$xp0 + $k * $dxp}]
        set xf [expr {$xp0 + ($f + 0.5) * $dxp}]
        rect m1 [expr {min($x, $xf) - 0.23}] [expr {$yp + $hp + 0.205}] [expr {max($x, $xf) + 0.23}] [expr {$yp + $hp + 0.435}]
        vw m1 $x [expr {$yp + 1.8}] [expr {$yp + $hp + 0.435}] 0.23
    }
    set xpe [expr {-$xp0 + 0.3}]
    hw m2 [expr {-$xpe}] $xpe $yp 0.3
    hw m2 -33.0 [expr {$xa + 0.3}] [expr {$yp + 1.6}] 0.3
    hw m2 [expr {$xb - 0.3}] 33.0 [expr {$yp - 1.6}] 0.3
    hw m2 [expr {-$xpe + $dxp}] [expr {$xpe - $dxp}] [expr {$yp + $yg}] 0.3
    hw m2 [expr {-$xpe + $dxp}] [expr {$xpe - $dxp}] [expr {$yp - $yg}] 0.3
    if {abs($xa + $xb) > 0.001} {fail "DRP and DRN straps are not mirror images"}

    # DRP AND DRN DROPS
    # mirror positions, equal lengths (the strap's height in the pair is the track's at the
    # mirror), outside the VTP and VTN tracks' span
    foreach sgn {-1 1} {
        set x [expr {$sgn * 33.0}]
        set dy [expr {-$sgn * 1.6}]
        vw m3 $x [expr {$yp + $dy}] [expr {$ym + $dy}] 0.36
        v2 $x [expr {$yp + $dy}]
        v2 $x [expr {$ym + $dy}]
    }

    # TAIL
    # 8 fingers W 2 / L 2 (the schematic's m=8) in the pair's well, 3.3 um over the pair's
    # gate line; TAIL drops to the pair
    set yt [expr {$yp + $hp + 3.31}]
    set dxt 2.29
    dev XMT sky130_fd_pr__pfet_01v8 0 $yt {w 2 l 2 nf 8 guard 0 topc 1 botc 1}
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {($k - 4) * $dxt}]
        if {$k % 2 == 0} {v1 $x [expr {$yt - 0.5}]} else {v1 $x [expr {$yt + 0.5}]}
    }
    for {set f 0} {$f < 8} {incr f} {
        set x [expr {($f - 3.5) * $dxt}]
        rect m1 [expr {$x - 0.23}] [expr {$yt + 1.205}] [expr {$x + 0.23}] [expr {$yt + 1.96}]
        v1 $x [expr {$yt + 1.8}]
    }
    hw m2 [expr {-3.5 * $dxt - 0.3}] [expr {3.5 * $dxt + 0.3}] [expr {$yt + 1.8}] 0.3
    hw m2 [expr {-3 * $dxt - 0.3}] [expr {3 * $dxt + 0.3}] [expr {$yt + 0.5}] 0.3
    hw m2 [expr {-$xr}] $xr [expr {$yt - 0.5}] 0.3
    vw m3 0 [expr {$yt + 0.5}] $yp 0.36
    v2 0 [expr {$yt + 0.5}]
    v2 0 $yp

    # PAIR WELL AND SUPPLY SPINES
    # one n-well for pair and tail in an n-tap ring; VIN and VSS spines at both sides
    box values [g [expr {-$xr}]]um [g [expr {$yp - $hp - 1.51}]]um [g $xr]um [g [expr {$yt + 2.6}]]um
    sky130::nwell_draw
    foreach sgn {-1 1} {
        set x [expr {$sgn * $xr}]
        mc $x [expr {$yt - 0.5}]
        v1 $x [expr {$yt - 0.5}]
        mc $x [expr {$yp - 0.3}]
        mc $x [expr {$yp + 0.3}]
        hw m1 $x [expr {$sgn * ($xvin + 0.4)}] $yp 1.0
        vw m3 [expr {$sgn * $xvin}] [expr {$yvin - 0.3}] [expr {$yp + 0.5}] 1.0
        foreach y [list $yp $yvin] {
            v1 [expr {$sgn * $xvin}] $y
            v2 [expr {$sgn * $xvin}] $y
        }
        vw m3 [expr {$sgn * $xout}] [expr {$yvss - 0.3}] [expr {$ym + 5.0}] 1.0
        v1 [expr {$sgn * $xout}] $yvss
        v2 [expr {$sgn * $xout}] $yvss
    }

    # PORTS
    port VSS m1 [expr {-$xout + 0.7}] [expr {$yvss + 0.2}]
    port VIN m1 [expr {-$xvin + 0.8}] $yvin
    port VINP m2 [expr {-$xpe + $dxp + 0.05}] [expr {$yp + $yg}]
    port VINN m2 [expr {$xpe - $dxp - 0.05}] [expr {$yp - $yg}]
    port PT m2 [expr {-3.5 * $dxt - 0.25}] [expr {$yt + 1.8}]
    foreach net {CLK UP DNB} {port $net m3 $portx($net) [expr {$yvss - 0.8}]}

    # OUTPUT
    file mkdir build/layout
    select top cell
    gds write build/layout/revdtc_vdtc.gds
    puts "revdtc_vdtc: $ntracks channel tracks; wrote build/layout/revdtc_vdtc.gds"
}

if {[catch {main} err]} {
    fail "$err\n$::errorInfo"
}
exit 0
