# FLOORPLAN (um), origin at the lower left; see the procedure draw for the numbers
#   left     revdtc_pass, its VIN strip joined to the VIN rail above it and its
#            VOUT strip to the VOUT pin below it through the output strap (rm4)
#   right    a column, from the top: revdtc_bias, revdtc_cp, revdtc_vdtc,
#            revdtc_pre; VG leaves the pump to the pass cell's gate pin
#   top      VIN rail (met4), the whole width
#   bottom   VOUT pin (met4) under the pass cell, the sense tap at its right
#            end, then the VSS rail (met4) under the column
#   right    the trunks that carry VIN and VSS down and up the column (met4),
#            and the signal pins VREF, CLK and IBIAS (met3) on the right edge
# The leaves are read from their own GDS; each strap below is drawn from pin
# to pin of the placed leaves, so a leaf that moves its pin moves the strap.

set out build/layout
set leaves {revdtc_bias revdtc_pre revdtc_vdtc revdtc_cp revdtc_pass}

proc f {v} { format %.3fum $v }

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] \
        [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}

# LEAVES: each one's box and port rectangles in its own um
proc leaf_read {cell} {
    global leaf um
    load $cell
    select top cell
    set leaf($cell,box) [lmap v [box values] {expr {$v * $um}}]
    set first [port first]
    if {$first < 0} { error "$cell has no ports" }
    for {set i $first} {1} {set i [port $i next]} {
        set name [port $i name]
        findlabel $name
        set leaf($cell,port,$name) [lmap v [box values] {expr {$v * $um}}]
        select clear
        select area labels
        set layer [setlabel layer]
        if {![regexp {^metal([1-4])$} $layer -> k]} { error "$cell: port $name is on $layer, not metal1-4" }
        set leaf($cell,layer,$name) $k
        if {$i == [port last]} break
    }
}

# a leaf placed with its lower left corner at (x, y)
proc place {cell x y} {
    global leaf
    lassign $leaf($cell,box) x1 y1 x2 y2
    set leaf($cell,dx) [expr {$x - $x1}]
    set leaf($cell,dy) [expr {$y - $y1}]
    box values [f $x] [f $y] [f $x] [f $y]
    getcell $cell
    identify X[string range $cell 7 end]
}

proc width {cell} { global leaf; lassign $leaf($cell,box) x1 y1 x2 y2; expr {$x2 - $x1} }
proc height {cell} { global leaf; lassign $leaf($cell,box) x1 y1 x2 y2; expr {$y2 - $y1} }

# a port's rectangle in the top cell's um, or one of its edges or its centre
proc at {cell name {part rect}} {
    global leaf
    if {![info exists leaf($cell,port,$name)]} { error "$cell has no port $name" }
    lassign $leaf($cell,port,$name) x1 y1 x2 y2
    set dx $leaf($cell,dx)
    set dy $leaf($cell,dy)
    set r [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    lassign $r x1 y1 x2 y2
    switch $part {
        rect { return $r }
        x { return [expr {($x1 + $x2) / 2.0}] }
        y { return [expr {($y1 + $y2) / 2.0}] }
        x1 { return $x1 }
        x2 { return $x2 }
        y1 { return $y1 }
        y2 { return $y2 }
    }
    error "no part $part"
}

# CONTACTS between metals: every metal from lo to hi over one rectangle and
# every via between them inside it; Magic fills the cuts
proc stack {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k <= $hi} {incr k} {
        rect m$k $x1 $y1 $x2 $y2
    }
    for {set k $lo} {$k < $hi} {incr k} {
        rect via$k [expr {min($x1,$x2) + 0.1}] [expr {min($y1,$y2) + 0.1}] \
            [expr {max($x1,$x2) - 0.1}] [expr {max($y1,$y2) - 0.1}]
    }
}

# a via stack 0.8 um square centred on a point
proc dot {lo hi x y} {
    stack $lo $hi [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# a Manhattan wire of width w through the points x1 y1 x2 y2 ..., each
# segment widened by w/2 at its ends so that the corners are square
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        if {$xa != $xb && $ya != $yb} { error "wire on $layer: ($xa, $ya) to ($xb, $yb) is not straight" }
        rect $layer [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] \
            [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
    }
}

# A strap through the points x0 y0 x1 y1 ...: vertical runs on metal3,
# horizontal ones on metal2, a via at each turn, and a via stack at either end
# from the run's layer to the layer named there (lo and hi).
proc strap {lo hi args} {
    set n [expr {[llength $args] / 2}]
    set layers {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $args [expr {2*$i}] [expr {2*$i + 3}]] xa ya xb yb
        set k [expr {$xa == $xb ? 3 : 2}]
        wire m$k 0.4 $xa $ya $xb $yb
        lappend layers $k
    }
    for {set i 1} {$i < $n - 1} {incr i} {
        set a [lindex $layers [expr {$i - 1}]]
        set b [lindex $layers $i]
        if {$a != $b} { dot 2 3 [lindex $args [expr {2*$i}]] [lindex $args [expr {2*$i + 1}]] }
    }
    foreach end [list $lo $hi] k [list [lindex $layers 0] [lindex $layers end]] \
            x [list [lindex $args 0] [lindex $args end-1]] y [list [lindex $args 1] [lindex $args end]] {
        if {$end != $k} { dot [expr {min($end, $k)}] [expr {max($end, $k)}] $x $y }
    }
}

# a strap from one leaf's pin to another's, through the points between
proc link {cell1 name1 cell2 name2 args} {
    global leaf
    strap $leaf($cell1,layer,$name1) $leaf($cell2,layer,$name2) \
        [at $cell1 $name1 x] [at $cell1 $name1 y] {*}$args [at $cell2 $name2 x] [at $cell2 $name2 y]
}

# a labelled port over a rectangle, numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2 idx} {
    rect $layer $x1 $y1 $x2 $y2
    box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] \
        [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    label $name c $layer
    port make $idx
}

proc draw {} {
    global out leaves leaf um
    file mkdir $out
    gds noduplicates true
    foreach cell $leaves {
        set path $out/$cell.gds
        if {![file readable $path]} { error "no $path: make layout draws the leaves first" }
        gds read $path
    }
    set um [cif scale out]
    foreach cell $leaves { leaf_read $cell }

    cellname create revdtc
    load revdtc
    drc off

    # PLACEMENT
    set rail 6.0                                  ;# VIN and VSS rails (met4)
    set trunks 14.0                               ;# VIN and VSS trunks on the right
    set gap1 10.0                                 ;# pass to pump: bias lines and VG
    set gap2 8.0                                  ;# pump to VDTC: PT
    set wp [width revdtc_pass]
    set xcp [expr {$wp + $gap1}]
    set xv [expr {$xcp + [width revdtc_cp] + $gap2}]
    set xaxis [expr {$xv + [width revdtc_vdtc] / 2.0}]     ;# VDTC and pre stage axis
    set W [expr {$xv + [width revdtc_vdtc] + $trunks}]
    set yb [expr {$rail + 0.5}]                          ;# bias block
    set yc [expr {$yb + [height revdtc_bias] + 13.0}]     ;# lower channel below
    set ypre $yc
    set yv [expr {$ypre + [height revdtc_pre]}]
    set ytop [expr {$yv + [height revdtc_vdtc]}]          ;# VDTC's upper edge
    set H [expr {$ytop + 8.5 + $rail}]                    ;# upper channel, then VIN
    set ypass [expr {$H - [height revdtc_pass]}]          ;# its VIN strip is the rail's
    set ypin [expr {$ypass - 4.0 - $rail}]                ;# VOUT pin under the strap
    place revdtc_bias [expr {$W - $trunks - [width revdtc_bias]}] $yb
    place revdtc_pre [expr {$xaxis - [width revdtc_pre] / 2.0}] $ypre
    place revdtc_vdtc $xv $yv
    place revdtc_cp $xcp [expr {$ytop - [height revdtc_cp]}]
    place revdtc_pass 0 $ypass
    puts "revdtc: [format %.2f $W] x [format %.2f $H] um"

    # RAILS AND TRUNKS
    rect m4 0 [expr {$H - $rail}] $W $H                   ;# VIN
    rect m4 0 0 $W $rail                                  ;# VSS
    set xvin [expr {$W - 3.5}]                            ;# VIN trunk centre
    set xvss [expr {$W - 10.5}]
    rect m4 [expr {$xvin - 3}] [expr {$rail + 1.0}] [expr {$xvin + 3}] $H
    rect m4 [expr {$xvss - 3}] 0 [expr {$xvss + 3}] [expr {$ytop + 3}]

    # each leaf's edge rail out to its trunk on metal1, and down or up to met4
    foreach {cell name xt} [list revdtc_vdtc VIN $xvin revdtc_vdtc VSS $xvss \
            revdtc_pre VIN $xvin revdtc_bias VIN $xvin revdtc_bias VSS $xvss] {
        set y [at $cell $name y]
        set x0 [expr {[at $cell $name x] + 0.5}]
        set x0 [expr {$::leaf($cell,dx) + [lindex $::leaf($cell,box) 2] - 0.5}]
        wire m1 0.46 $x0 $y $xt $y
        stack 1 4 [expr {$xt - 1.5}] [expr {$y - 0.4}] [expr {$xt + 1.5}] [expr {$y + 0.4}]
    }

    # The pump's VIN and VSS are metal1 rings round its two arrays: each is
    # taken out of the cell on metal1 below the pulse lines' metal3, and up
    # to the VIN rail or down to the VSS rail on metal4 beside it.
    set cpx1 [expr {$xcp}]
    set cpx2 [expr {$xcp + [width revdtc_cp]}]
    set cpy [expr {$ytop - [height revdtc_cp]}]
    set y [expr {$cpy + 11.4}]
    wire m1 0.46 [at revdtc_cp VSS x] $y [expr {$cpx1 - 0.8}] $y
    dot 1 4 [expr {$cpx1 - 0.8}] $y
    wire m4 1.0 [expr {$cpx1 - 0.8}] $y [expr {$cpx1 - 0.8}] 3.0
    set y [expr {$cpy + 2.9}]
    wire m1 0.46 [at revdtc_cp VIN x] $y [expr {$cpx2 + 1.4}] $y
    dot 1 4 [expr {$cpx2 + 1.4}] $y
    wire m4 1.0 [expr {$cpx2 + 1.4}] $y [expr {$cpx2 + 1.4}] [expr {$H - 3.0}]

    # OUTPUT: the pass cell's VOUT strip, the strap (rm4) and the pin
    set yv0 [at revdtc_pass VOUT y1]
    rect m4 0 $ypin $wp [expr {$ypin + $rail}]
    rect rm4 [expr {$wp / 2 - 10}] [expr {$ypin + $rail}] [expr {$wp / 2 + 10}] $yv0
    # sense tap: a 1 x 2 um rm4 below the pin, then the sense line
    set xs [expr {$wp - 10.0}]
    rect m4 [expr {$xs - 0.5}] [expr {$ypin - 0.5}] [expr {$xs + 0.5}] $ypin
    rect rm4 [expr {$xs - 0.5}] [expr {$ypin - 2.5}] [expr {$xs + 0.5}] [expr {$ypin - 0.5}]
    rect m4 [expr {$xs - 0.5}] [expr {$ypin - 3.7}] [expr {$xs + 0.5}] [expr {$ypin - 2.5}]
    set ys [expr {$ypin - 3.2}]

    # LOWER CHANNEL: tracks 1.2 um apart above the bias block
    set t0 [expr {$yb + [height revdtc_bias] + 1.5}]
    foreach name {NB NC PB PC PT IBIAS VREF SENSE} { set track($name) $t0; set t0 [expr {$t0 + 1.2}] }

    # UPPER CHANNEL, above the VDTC and the pump
    set u0 [expr {$ytop + 1.5}]
    foreach name {VG NB NC PB PC DNB UP CLK} { set utrack($name) $u0; set u0 [expr {$u0 + 0.8}] }

    # BIAS LINES: up the gap between the pass cell and the pump, to the pump's pins
    set xg [expr {$wp + 3.0}]
    foreach name {NB NC PB PC} {
        link revdtc_bias $name revdtc_cp $name \
            [at revdtc_bias $name x] $track($name) $xg $track($name) \
            $xg $utrack($name) [at revdtc_cp $name x] $utrack($name)
        set xg [expr {$xg + 1.4}]
    }
    set xpt [expr {$xv - $gap2 / 2.0}]
    link revdtc_bias PT revdtc_vdtc PT \
        [at revdtc_bias PT x] $track(PT) $xpt $track(PT) $xpt [at revdtc_vdtc PT y]

    # VG: up from the pump, over the gap, into the pass cell's gate pin (met4)
    set xvg [expr {$wp + 1.2}]
    set yvg [at revdtc_pass VG y]
    strap $::leaf(revdtc_cp,layer,VG) 4 [at revdtc_cp VG x] [at revdtc_cp VG y] \
        [at revdtc_cp VG x] $utrack(VG) $xvg $utrack(VG) $xvg $yvg
    wire m4 1.0 [expr {$wp - 0.5}] $yvg $xvg $yvg

    # PULSES: the VDTC's UP and DNB to the pump
    foreach name {UP DNB} {
        link revdtc_vdtc $name revdtc_cp $name \
            [at revdtc_vdtc $name x] $utrack($name) [at revdtc_cp $name x] $utrack($name)
    }

    # SIGNAL PINS on the right edge (met3)
    set xe [expr {$W - 0.5}]
    strap $::leaf(revdtc_vdtc,layer,CLK) 3 [at revdtc_vdtc CLK x] [at revdtc_vdtc CLK y] \
        [at revdtc_vdtc CLK x] $utrack(CLK) $xe $utrack(CLK)
    strap $::leaf(revdtc_bias,layer,IBIAS) 3 [at revdtc_bias IBIAS x] [at revdtc_bias IBIAS y] \
        [at revdtc_bias IBIAS x] $track(IBIAS) $xe $track(IBIAS)
    set xref [expr {[at revdtc_pre VREF x] - 2.0}]
    strap 3 $::leaf(revdtc_pre,layer,VREF) $xe $track(VREF) $xref $track(VREF) \
        $xref [at revdtc_pre VREF y] [at revdtc_pre VREF x] [at revdtc_pre VREF y]

    # SENSE LINE: from the tap, down to its track, across and up to the pre stage
    set xso [expr {[at revdtc_pre VOUT x] + 2.0}]
    strap 4 $::leaf(revdtc_pre,layer,VOUT) $xs $ys $xs $track(SENSE) $xso $track(SENSE) \
        $xso [at revdtc_pre VOUT y] [at revdtc_pre VOUT x] [at revdtc_pre VOUT y]

    # PORTS, in the schematic's order
    pin VIN m4 0 [expr {$H - $rail}] $W $H 1
    pin VSS m4 0 0 $W $rail 2
    pin VREF m3 [expr {$W - 0.4}] [expr {$track(VREF) - 0.2}] $W [expr {$track(VREF) + 0.2}] 3
    pin CLK m3 [expr {$W - 0.4}] [expr {$utrack(CLK) - 0.2}] $W [expr {$utrack(CLK) + 0.2}] 4
    pin IBIAS m3 [expr {$W - 0.4}] [expr {$track(IBIAS) - 0.2}] $W [expr {$track(IBIAS) + 0.2}] 5
    pin VOUT m4 0 $ypin $wp [expr {$ypin + $rail}] 6

    # CHECK AND WRITE
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    if {$n ne "" && $n > 0} {
        puts stderr [drc listall why]
        error "$n Magic DRC errors"
    }
    gds write $out/revdtc.gds
    lef write $out/revdtc.lef -hide
    puts "revdtc: wrote $out/revdtc.gds and $out/revdtc.lef"
}

if {[catch draw err]} {
    puts stderr "layout/revdtc.tcl: $err"
    exit 1
}
quit -noprompt
