# FLOORPLAN (um): two arrays of thirteen rows, sink (nfet) left, source (pfet)
# right, each row one unit stack on one strip of diffusion, drawn sideways:
#   sink:   VSS | source W0.7 L0.7 | switch W0.42 L0.2 | cascode W1 L0.3 | VG
#   source: VG | cascode W1.5 L0.3 | switch W0.42 L0.2 | source W1.4 L0.35 | VIN
# The three devices share their inner diffusion; the narrow switch sits on the
# top edge of the strip, 0.075 um clear of its neighbours' lower parts.
# Rows 0 and 12 dummies (every terminal on the rail, the three devices apart
# on their own diffusion, each with its contacts), 1-5 and 7-11 the ten
# units, 6 the reference unit: the 1:10 ratio about one centre.
# Gates run as poly from row to row: source (NB, PB) and cascode (NC, PC)
# through rows 1-11, the switch (UP, DNB) in two halves, rows 1-5 and 7-11.
# The reference's switch is tied to its cascode's gate above row 6 (on, as the
# units' switches are when they pulse). Contacts: rows 5 and 11 (switch), row
# 11 (source, cascode). Metal2 runs up to the pins on the upper edge; UP and
# DNB leave the arrays in metal3 at their contacts and run up outside the
# rings, so that no switched line passes over a stack node; the reference's
# drain reaches its bias line in metal3; VSS on the left edge and VIN on the
# right edge, metal1, each in its guard ring.

# PROCEDURES

proc fail {msg} {
    puts stderr "revdtc_cp.tcl: ERROR: $msg"
    exit 1
}

# a coordinate in um on the 5 nm grid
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

# a kit device placed so that its diffusion's top edge is at y, gate at x;
# head: gate contact above the diffusion (1) or none (0)
proc dev {name gen x ytop w l head} {
    global made
    set params [list w $w l $l nf 1 guard 0 topc $head botc 0 full_metal 1]
    set key "$gen $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gen {*}$params]
        if {[cellname list exists $made($key)] == 0} {fail "the generator $gen failed for $name"}
    }
    # the generator centres the whole device; a head shifts the diffusion down
    set d 0.0
    if {$head} {set d [expr {[string match *pfet* $gen] ? 0.18 : 0.155}]}
    set y0 [expr {$ytop - $w / 2.0 + $d}]
    box values 0 0 0 0
    getcell $made($key) child 0um 0um parent [g $x]um [g $y0]um
    identify $name
}

# a guard ring of tap, contacts, li and metal1 all round, on the centre line
# of the box x1 y1 x2 y2, metal1 of width w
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

# ONE ARRAY
# s = 1: sink, columns left to right; s = -1: source, mirrored about x0.
# p: n or p; devices: {w l} of source, switch and cascode; pitch of the
# rows. Returns the x of its gate lines, of its VG metal2 line and of its
# rail column, and the y of the reference's drain via.
proc unit_array {p s x0 gen devs pitch} {
    global rowtop inner
    lassign $devs src sw cas
    lassign $src ws ls
    lassign $sw ww lw
    lassign $cas wc lc
    set wrow [expr {max($ws, $wc)}]
    # gate x of source, switch and cascode; outer columns
    set xs $x0
    set xw [expr {$x0 + $s * ($ls / 2.0 + $lw / 2.0 + 0.365)}]
    set xc [expr {$xw + $s * ($lw / 2.0 + $lc / 2.0 + 0.365)}]
    set xrail [expr {$xs - $s * ($ls / 2.0 + 0.145)}]
    set xvg [expr {$xc + $s * ($lc / 2.0 + 0.145)}]
    set xvgl [expr {$xvg + $s * 0.575}]
    for {set r 0} {$r <= 12} {incr r} {
        set yt [expr {($r - 6) * $pitch + $wrow / 2.0}]
        set rowtop($p,$r) $yt
        set dummy [expr {$r == 0 || $r == 12}]
        set hs [expr {$dummy || $r == 11}]
        set hw_ [expr {$dummy || $r == 11 || $r == 5}]
        # a dummy's devices stand apart, each with its own contacts
        set sh [expr {$dummy ? 0.5 : 0.0}]
        dev ${p}S$r $gen $xs $yt $ws $ls $hs
        dev ${p}W$r $gen [expr {$xw + $s * $sh}] $yt $ww $lw $hw_
        dev ${p}C$r $gen [expr {$xc + 2 * $s * $sh}] $yt $wc $lc $hs
        if {!$dummy} {
            # the stack nodes' diffusion, cleared of contacts after flattening
            foreach {xg l w side} [list $xs $ls $ws $s $xw $lw $ww -1 $xw $lw $ww 1 $xc $lc $wc [expr {-$s}]] {
                set xa [expr {$xg + $side * $l / 2.0}]
                set xb [expr {$xa + $side * 0.29}]
                lappend inner [list $p [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] [expr {$yt - $w}] $yt]
            }
        }
        # rail jog, inside the source's diffusion rows
        rect m1 $xrail [expr {$yt - $ws + 0.1}] [expr {$xrail - $s * 0.3}] [expr {$yt - 0.1}]
        if {$dummy} {
            # every terminal to the rail: a metal1 plate over heads and column tops
            set hb [expr {$p eq "p" ? 0.205 : 0.16}]
            rect m1 [expr {$xrail - $s * 0.3}] [expr {$yt - 0.1}] [expr {$xvg + $s * 1.115}] [expr {$yt + $hb + 0.23}]
        } elseif {$r != 6} {
            # unit: drain to the VG line
            rect m1 [expr {$xvg - $s * 0.0}] [expr {$yt - $wc + 0.15}] [expr {$xvgl + $s * 0.16}] [expr {$yt - 0.15}]
            v1 $xvgl [expr {$yt - $wc / 2.0}]
        }
    }
    # poly from row to row: source and cascode through 1-11, switch 1-5, 7-11
    for {set r 1} {$r < 11} {incr r} {
        set yb $rowtop($p,$r)
        set yn $rowtop($p,[expr {$r + 1}])
        rect poly [expr {$xs - $ls / 2.0}] $yb [expr {$xs + $ls / 2.0}] [expr {$yn - $ws}]
        rect poly [expr {$xc - $lc / 2.0}] $yb [expr {$xc + $lc / 2.0}] [expr {$yn - $wc}]
        if {$r != 5 && $r != 6} {
            rect poly [expr {$xw - $lw / 2.0}] $yb [expr {$xw + $lw / 2.0}] [expr {$yn - $ww}]
        }
    }
    # reference switch to its cascode's gate, above row 6
    set y6 $rowtop($p,6)
    rect poly [expr {$xw - $lw / 2.0}] [expr {$y6 + 0.1}] [expr {$xw + $lw / 2.0}] [expr {$y6 + 0.3}]
    rect poly [expr {min($xw, $xc) - 0.1}] [expr {$y6 + 0.12}] [expr {max($xw, $xc) + 0.1}] [expr {$y6 + 0.3}]
    # reference drain to its bias line, the source's gate line, in metal3
    set yref [expr {$y6 - $wc / 2.0}]
    v1 $xvg $yref
    v2 $xvg $yref
    hw m3 $xvg $xs $yref 0.4
    v2 $xs $yref
    # heads: via to metal2 from row 11 (all three) and row 5 (switch)
    set hb [expr {$p eq "p" ? 0.205 : 0.16}]
    foreach x [list $xs $xw $xc] {
        v1 $x [expr {$rowtop($p,11) + $hb + 0.16}]
    }
    v1 $xw [expr {$rowtop($p,5) + $hb + 0.16}]
    return [list $xs $xw $xc $xvgl $xrail $yref [expr {$rowtop($p,5) + $hb + 0.16}] [expr {$rowtop($p,11) + $hb + 0.16}]]
}

proc draw {} {
    global rowtop inner
    set inner {}
    cellname create revdtc_cp_raw
    load revdtc_cp_raw
    drc off
    set nf sky130_fd_pr__nfet_01v8
    set pf sky130_fd_pr__pfet_01v8
    set pn 1.85        ;# sink row pitch: W 1 plus 0.85 for the contact rows
    set pp 3.35        ;# source row pitch: W 1.5, 0.85 for the contact rows, room
    set xp 7.0         ;# source array's cascode gate
    lassign [unit_array n 1 0.0 $nf {{0.7 0.7} {0.42 0.2} {1.0 0.3}} $pn] nxs nxw nxc nxvg nxr nyref nyh5 nyh11
    lassign [unit_array p -1 [expr {$xp + 1.255}] $pf {{1.4 0.35} {0.42 0.2} {1.5 0.3}} $pp] pxs pxw pxc pxvg pxr pyref pyh5 pyh11

    # EXTENT
    set ybn [expr {$rowtop(n,0) - 1.0 - 0.7}]
    set ytn [expr {$rowtop(n,12) + 1.0}]
    set ybp [expr {$rowtop(p,0) - 2.5 - 0.7}]
    set ytp [expr {$rowtop(p,12) + 1.0}]
    set ytop [expr {$ytp + 1.6}]

    # RINGS AND RAILS
    set rl -1.6
    set rm 3.6
    set rn 4.8
    set rr 9.8
    ring p $rl $ybn $rm $ytn 0.5
    ring n $rn $ybp $rr $ytp 0.5
    rect nwell [expr {$rn - 0.6}] [expr {$ybp - 0.6}] [expr {$rr + 0.6}] [expr {$ytp + 0.6}]
    # edge rails, metal1 from the ring to the rows' jogs
    rect m1 [expr {$rl - 0.6}] [expr {$ybn - 0.25}] [expr {$nxr - 0.3}] [expr {$ytn + 0.25}]
    rect m1 [expr {$pxr + 0.3}] [expr {$ybp - 0.25}] [expr {$rr + 0.6}] [expr {$ytp + 0.25}]

    # METAL2 LINES UP TO THE PINS
    vw m2 $nxs [expr {$nyref - 0.2}] $ytop 0.4
    vw m2 $nxc [expr {$rowtop(n,11)}] $ytop 0.4
    vw m2 $nxvg [expr {$rowtop(n,1) - 1.0}] [expr {$ytop - 0.8}] 0.4
    vw m2 $pxs [expr {$pyref - 0.2}] $ytop 0.4
    vw m2 $pxc [expr {$rowtop(p,11)}] $ytop 0.4
    vw m2 $pxvg [expr {$rowtop(p,1) - 2.5}] [expr {$ytop - 0.8}] 0.4
    # UP and DNB: from their two contacts out of the arrays in metal3, clear
    # of the stack nodes, and up beside the guard rings
    set xu [expr {$rl - 1.0}]
    set xd [expr {$rr + 1.0}]
    foreach y [list $nyh5 $nyh11] {
        v2 $nxw $y
        hw m3 $nxw [expr {$xu - 0.2}] $y 0.4
    }
    foreach y [list $pyh5 $pyh11] {
        v2 $pxw $y
        hw m3 $pxw [expr {$xd + 0.2}] $y 0.4
    }
    vw m3 $xu [expr {$nyh5 - 0.2}] $ytop 0.4
    vw m3 $xd [expr {$pyh5 - 0.2}] $ytop 0.4
    # VG: the two lines joined below the pins, the pin above the join
    set yj [expr {$ytop - 1.0}]
    hw m2 [expr {$nxvg - 0.2}] [expr {$pxvg + 0.2}] $yj 0.4
    set xvgpin [expr {($nxvg + $pxvg) / 2.0}]
    vw m2 $xvgpin $yj $ytop 0.4

    # FLATTEN, so that the shared diffusion of each row is one shape
    select top cell
    flatten revdtc_cp
    load revdtc_cp
    # (the raw cell stays in memory; only revdtc_cp is written)
    property FIXED_BBOX {}

    # STACK NODES: no metal1 on the shared diffusion, only the generator's
    # contacts and li, so that each holds little more than its junction
    foreach c $inner {
        lassign $c p x1 x2 y1 y2
        box values [g $x1]um [g [expr {$y1 - 0.03}]]um [g $x2]um [g [expr {$y2 + 0.03}]]um
        erase m1
        erase mcon
    }

    # PORTS, in the schematic's order: rails on the side edges, the rest on
    # the upper edge in metal2
    set yp [expr {$ytop - 0.1}]
    pin VIN m1 [expr {$rr + 0.5}] 0 1
    pin VSS m1 [expr {$rl - 0.5}] 0 2
    pin UP m3 $xu $yp 3
    pin DNB m3 $xd $yp 4
    pin NB m2 $nxs $yp 5
    pin NC m2 $nxc $yp 6
    pin PB m2 $pxs $yp 7
    pin PC m2 $pxc $yp 8
    pin VG m2 $xvgpin $yp 9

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
    gds write build/layout/revdtc_cp.gds
    set um [cif scale out]
    puts "revdtc_cp: pins UP [g $xu], DNB [g $xd] (upper edge, metal3); NB [g $nxs], NC [g $nxc], VG [g $xvgpin],\
        PC [g $pxc], PB [g $pxs] (upper edge, metal2); VSS left edge, VIN right edge (metal1)"
    puts "revdtc_cp: [format %.2f [expr {[box width] * $um}]] x [format %.2f [expr {[box height] * $um}]] um,\
        wrote build/layout/revdtc_cp.gds"
}

if {[catch {draw} err]} {
    fail "$err\n$::errorInfo"
}
exit 0
