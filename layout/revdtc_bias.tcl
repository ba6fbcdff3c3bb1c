# FLOORPLAN (um): left, two rows of devices, each in its guard ring; right,
# the six MIM capacitors; between them one metal3 column a net.
#   y -8.3       p-tap ring, VSS; the VSS rail along the lower edge
#   y -7.3..-2.4 source and drain tracks of the nfet row (metal2)
#   y -1.6..0    nfet row: the three 1 uA stacks (reference, PT, PB), the PC
#                and NC legs' nfets, the start-up nfets
#   y 1.0..3.8   gate tracks of the nfet row
#   y 6.2        n-tap ring, VIN
#   y 7.2..8.6   gate tracks of the pfet row
#   y 9.8..12.2  pfet row: PT diode, NB leg, PC and NC legs' pfets, the PC clamp
#   y 13.2..16   source and drain tracks of the pfet row
#   y 17         n-tap ring; VIN up the left edge to the rail on the upper edge
# Each terminal reaches its net's track by a metal1 stub and a via; each
# track runs right, out of its ring, to its net's metal3 column. Inner nodes
# of a stack join their neighbours by a short metal1 bridge. The capacitors
# (bottom plates on the rail, top plates in metal4 to the columns): PT, PC,
# PB and the start-up capacitor above, NB and NC below.

# PROCEDURES

proc fail {msg} {
    puts stderr "revdtc_bias.tcl: ERROR: $msg"
    exit 1
}

proc g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
proc sq {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc hw {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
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

# a kit cell from its generator, its origin at (x, y)
proc kitcell {name gen x y params} {
    global made
    set key "$gen $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gen {*}$params]
        if {[cellname list exists $made($key)] == 0} {fail "the generator $gen failed for $name"}
    }
    box values 0 0 0 0
    getcell $made($key) child 0um 0um parent [g $x]um [g $y]um
    identify $name
}

proc tapstrip {kind x1 x2 y w} {
    if {$kind eq "p"} {set ct psc; set df psd} else {set ct nsc; set df nsd}
    rect $df [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $ct $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    hw m1 [expr {$x1 - 0.1}] [expr {$x2 + 0.1}] $y $w
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}
proc tapcol {kind x y1 y2 w} {
    if {$kind eq "p"} {set ct psc; set df psd} else {set ct nsc; set df nsd}
    rect $df [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect $ct [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    vw m1 $x [expr {$y1 - 0.1}] [expr {$y2 + 0.1}] $w
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}
proc ring {kind x1 y1 x2 y2 w} {
    set c 0.085
    tapstrip $kind [expr {$x1 - $c}] [expr {$x2 + $c}] $y1 $w
    tapstrip $kind [expr {$x1 - $c}] [expr {$x2 + $c}] $y2 $w
    tapcol $kind $x1 [expr {$y1 - $c}] [expr {$y2 + $c}] $w
    tapcol $kind $x2 [expr {$y1 - $c}] [expr {$y2 + $c}] $w
}

proc pin {name layer x y idx} {
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    port make $idx
}

# ONE ROW OF DEVICES
# kind n: diffusion tops at y0, gate contacts above, gates up to the gate
# tracks, sources and drains down; kind p: diffusion bottoms at y0, contacts
# below, gates down, sources and drains up. Each device: name w l left gate
# right. Nets named in rail go to the ring at yrail; a pair of equal inner
# nets side by side is bridged. Tracks: a dict net -> y. Fills the global
# reach(net) with the x range each track must span.
proc row {kind y0 devs gtracks sdtracks rail yrail} {
    global reach
    set gen [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set sg [expr {$kind eq "n" ? 1 : -1}]       ;# direction of the gates
    set d [expr {$kind eq "n" ? 0.155 : 0.18}]
    set hb [expr {$kind eq "n" ? 0.16 : 0.205}] ;# head metal1 from the diffusion
    set x 0.0
    set prev {}
    foreach dv $devs {
        lassign $dv name w l left gate right
        set xc [expr {$x + $l / 2.0 + 0.29}]
        if {$kind eq "n"} {
            set yc [expr {$y0 - $w / 2.0 + $d}]
            set params [list w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1]
            set yedge [expr {$y0 - $w}]
        } else {
            set yc [expr {$y0 + $w / 2.0 - $d}]
            set params [list w $w l $l nf 1 guard 0 topc 0 botc 1 full_metal 1]
            set yedge [expr {$y0 + $w}]
        }
        kitcell $name $gen $xc $yc $params
        # gate: from the head's metal1 to its track
        set yh [expr {$y0 + $sg * ($hb + 0.05)}]
        set yt [dict get $gtracks $gate]
        vw m1 $xc $yh [expr {$yt + $sg * 0.16}] 0.23
        v1 $xc $yt
        lappend reach($gate) $xc
        # sources and drains
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$xc + $side * ($l / 2.0 + 0.145)}]
            if {$net in $rail} {
                vw m1 $xs [expr {$yedge + $sg * 0.1}] $yrail 0.23
            } elseif {[dict exists $sdtracks $net]} {
                set yt [dict get $sdtracks $net]
                vw m1 $xs [expr {$yedge + $sg * 0.1}] [expr {$yt - $sg * 0.16}] 0.23
                v1 $xs $yt
                lappend reach($net) $xs
            } elseif {$side < 0} {
                # inner node: bridge to the previous device's right column
                lassign $prev pnet px pedge
                if {$pnet ne $net} {fail "$name: $net has no neighbour"}
                set yb [expr {$kind eq "n" ? min($yedge, $pedge) - 0.4 : max($yedge, $pedge) + 0.4}]
                vw m1 $px $pedge $yb 0.23
                vw m1 $xs $yedge $yb 0.23
                hw m1 [expr {$px - 0.115}] [expr {$xs + 0.115}] $yb 0.3
            }
            if {$side > 0} {set prev [list $net $xs $yedge]}
        }
        set x [expr {$x + $l + 0.58 + 0.8}]
    }
    return $x
}

proc draw {} {
    global reach
    cellname create revdtc_bias
    load revdtc_bias
    drc off

    # NFET ROW
    set ndevs {
        {XMRW 1 1.5 VSS VIN rw}   {XMR 0.5 2 rw IBIAS rm}   {XMRC 1.6 0.4 rm NC IBIAS}
        {XMTW 1 1.5 VSS VIN tw}   {XMTS 0.5 2 tw IBIAS tm}  {XMTC 1.6 0.4 tm NC PT}
        {XMBW 1 1.5 VSS VIN bw}   {XMBS 0.5 2 bw IBIAS bm}  {XMBC 1.6 0.4 bm NC PB}
        {XMPCS 0.42 8 VSS IBIAS PC}
        {XMNCE 0.42 15 VSS NC ncx} {XMNCD 0.42 15 ncx NC NC}
        {XKC 0.42 1 VSS NB ks}    {XKPC 0.42 1 VSS ks kx}   {XKNC 0.42 0.5 NC ks VIN}
    }
    set ng {VIN 1.0 IBIAS 1.7 NC 2.4 NB 3.1 ks 3.8}
    set ns {IBIAS -2.4 NC -3.1 PT -3.8 PB -4.5 PC -5.2 ks -5.9 kx -6.6 VIN -7.3}
    set ybot -8.3
    set xn [row n 0.0 $ndevs $ng $ns VSS $ybot]

    # PFET ROW
    set pdevs {
        {XMT 2 2 VIN PT PT}       {XMNBS 2 2 VIN PT nbs}    {XMNBC 2.4 0.4 nbs PC NB}
        {XMPCD 0.42 6 VIN PC PC}  {XMNCS 0.42 6 VIN PC NC}  {XKPD 0.42 0.5 PC kx kx}
    }
    set pg {PT 8.6 PC 7.9 kx 7.2}
    set ps {PT 13.2 NB 13.9 PC 14.6 NC 15.3 kx 16.0}
    set yring 17.0
    set xpr [row p 9.8 $pdevs $pg $ps VIN $yring]

    # RINGS
    set xl -1.5
    set xr [expr {max($xn, $xpr) + 0.5}]
    ring p $xl $ybot $xr 4.8 0.5
    ring n $xl 6.2 $xr $yring 0.5
    rect nwell [expr {$xl - 0.6}] 5.6 [expr {$xr + 0.6}] [expr {$yring + 0.6}]

    # COLUMNS, metal3, one a net, right of the rings
    set nets {VIN IBIAS PT PC PB NB NC ks kx}
    set xc0 [expr {$xr + 2.0}]
    set i 0
    foreach net $nets {
        set col($net) [expr {$xc0 + 1.2 * $i}]
        incr i
    }
    set ymin -10.5
    set ytop 50.0
    # tracks out to their columns
    foreach {tr} [list $ng $ns $pg $ps] {
        foreach {net y} $tr {
            set x1 [expr {min([tcl::mathfunc::min {*}$reach($net)], $col($net)) - 0.16}]
            hw m2 $x1 [expr {$col($net) + 0.19}] $y 0.3
            v2 $col($net) $y
        }
    }
    foreach net $nets {
        set ys {}
        foreach tr [list $ng $ns $pg $ps] {
            if {[dict exists $tr $net]} {lappend ys [dict get $tr $net]}
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y1 [expr {min($y1, $ymin)}]
        set y2 [expr {$net in {IBIAS PT PC PB NB NC} ? $ytop : [tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$net eq "ks"} {set y2 [expr {$ytop - 0.2}]}
        vw m3 $col($net) $y1 $y2 0.4
    }

    # RAILS: VSS along the lower edge, VIN along the upper edge and down the
    # left edge to the n-ring; the VIN column joins the upper rail
    set xcap0 [expr {$col(kx) + 2.5}]
    set xend [expr {$xcap0 + 3 * 26.5 + 7.5}]
    set ylo [expr {$ybot - 1.2}]
    rect m1 [expr {$xl - 0.6}] [expr {$ylo - 0.5}] $xend [expr {$ylo + 0.5}]
    vw m1 $xl $ylo $ybot 0.5
    rect m1 [expr {$xl - 0.6}] [expr {$ytop - 1.0}] $xend $ytop
    rect m1 [expr {$xl - 0.6}] $yring [expr {$xl + 0.25}] $ytop
    vw m3 $col(VIN) [tcl::mathfunc::max {*}[dict values [dict filter $ns key VIN]]] [expr {$ytop - 0.5}] 0.4
    v1 $col(VIN) [expr {$ytop - 0.5}]
    v2 $col(VIN) [expr {$ytop - 0.5}]

    # CAPACITORS: 23 um squares (1.06 pF), the start-up one 5 um
    # upper row PT PC PB, bottom plates to VIN; lower row NB NC to VSS and ks
    set yu [expr {$ytop - 4.0 - 11.7}]
    set yd [expr {$ylo + 2.0 + 11.7}]
    foreach net {PT PC PB} i {0 1 2} {
        set x [expr {$xcap0 + 12.43 + 26.5 * $i}]
        kitcell C$net sky130_fd_pr__cap_mim_m3_1 $x $yu {w 23 l 23}
        set capx($net) $x
        set capy($net) $yu
    }
    foreach net {NB NC} i {0 1} {
        set x [expr {$xcap0 + 12.43 + 26.5 * $i}]
        kitcell C$net sky130_fd_pr__cap_mim_m3_1 $x $yd {w 23 l 23}
        set capx($net) $x
        set capy($net) $yd
    }
    set xks [expr {$xcap0 + 26.5 * 3 + 3.43}]
    set yks $yu
    kitcell Cks sky130_fd_pr__cap_mim_m3_1 $xks $yks {w 5 l 5}
    # bottom plates: metal3 bridges in each row, then down to the rails; the
    # start-up capacitor's joins the upper row's
    hw m3 [expr {$capx(PT)}] $xks $yu 2.0
    hw m3 [expr {$capx(NB)}] [expr {$capx(NC)}] $yd 2.0
    foreach {x y1 y2 ye} [list $capx(PC) [expr {$yu + 11.7}] [expr {$ytop - 0.5}] 0.25 $capx(NB) [expr {$yd - 11.7}] $ylo -0.25] {
        vw m3 $x $y1 [expr {$y2 + $ye}] 2.0
        foreach dx {-0.6 0 0.6} {
            v2 [expr {$x + $dx}] $y2
            v1 [expr {$x + $dx}] $y2
        }
    }
    # top plates: metal4 from each capacitor's plate to its column, in the
    # channels above the upper row and below the lower row
    set i 0
    foreach net {PT PC PB} {
        set y [expr {$yu + 11.7 + 0.8 + 0.9 * $i}]
        vw m4 [expr {$capx($net) - 6.0}] [expr {$yu + 10.0}] [expr {$y + 0.25}] 0.5
        hw m4 $col($net) [expr {$capx($net) - 5.75}] $y 0.5
        v3 $col($net) $y
        incr i
    }
    set i 0
    foreach net {NB NC} {
        set y [expr {$yd - 11.7 - 0.8 - 0.9 * $i}]
        vw m4 [expr {$capx($net) - 6.0}] [expr {$yd - 10.0}] [expr {$y - 0.25}] 0.5
        hw m4 $col($net) [expr {$capx($net) - 5.75}] $y 0.5
        v3 $col($net) $y
        incr i
    }
    set y [expr {$yu + 11.7 + 0.8 + 0.9 * 3}]
    vw m4 [expr {$xks - 1.0}] [expr {$yks + 2.0}] [expr {$y + 0.25}] 0.5
    hw m4 $col(ks) [expr {$xks - 0.75}] $y 0.5
    v3 $col(ks) $y

    # PORTS, in the schematic's order: VIN upper edge, VSS lower edge (metal1),
    # the lines on the upper edge in metal3
    pin VIN m1 [expr {$xl - 0.3}] [expr {$ytop - 0.2}] 1
    pin VSS m1 [expr {$xl - 0.3}] [expr {$ylo - 0.3}] 2
    set k 3
    foreach net {IBIAS NB NC PB PC PT} {
        pin $net m3 $col($net) [expr {$ytop - 0.1}] $k
        incr k
    }

    # CHECK AND WRITE
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    if {$n ne "" && $n > 0} {
        puts stderr [drc listall why]
        fail "$n Magic DRC errors"
    }
    file mkdir build/layout
    gds write build/layout/revdtc_bias.gds
    set um [cif scale out]
    set where {}
    foreach net {IBIAS NB NC PB PC PT} {lappend where "$net [g $col($net)]"}
    puts "revdtc_bias: pins [join $where {, }] (upper edge, metal3); VIN upper edge, VSS lower edge (metal1)"
    puts "revdtc_bias: [format %.2f [expr {[box width] * $um}]] x [format %.2f [expr {[box height] * $um}]] um,\
        wrote build/layout/revdtc_bias.gds"
}

if {[catch {draw} err]} {
    fail "$err\n$::errorInfo"
}
exit 0
