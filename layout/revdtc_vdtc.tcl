# PROCEDURES

proc fail {msg} {
    puts stderr "revdtc_vdtc.tcl: ERROR: $msg"
    exit 1
}

# a coordinate in um on the 5 nm grid
proc g {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

# the frame in which rect draws: origin (ox, oy); turned a quarter left when rot is 1,
# so that (x, y) lands at (ox - y, oy + x)
set frame {0 0 0}

proc rect {layer x1 y1 x2 y2} {
    lassign $::frame ox oy rot
    if {$rot} {
        lassign [list [expr {$ox - $y2}] [expr {$oy + $x1}] [expr {$ox - $y1}] [expr {$oy + $x2}]] x1 y1 x2 y2
    } else {
        lassign [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] x1 y1 x2 y2
    }
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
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
# metal1 up to metal3
proc v12 {x y} {
    v1 $x $y
    v2 $x $y
}

# a kit device with its origin at (x, y) of the frame; identical devices share one generated
# cell; a turned frame turns the device with it
proc dev {name gen x y params {orient 0}} {
    global made
    set key "$gen $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gen {*}$params]
        if {[cellname list exists $made($key)] == 0} {fail "the generator $gen failed for $name"}
    }
    lassign $::frame ox oy rot
    if {$rot} {
        set px [expr {$ox - $y}]
        set py [expr {$oy + $x}]
        set orient [expr {$orient eq "0" ? "90" : $orient}]
    } else {
        set px [expr {$ox + $x}]
        set py [expr {$oy + $y}]
    }
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $made($key) child 0um 0um parent [g $px]um [g $py]um
    } else {
        getcell $made($key) $orient child 0um 0um parent [g $px]um [g $py]um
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
proc tapcol {kind x y1 y2 w} {
    if {$kind eq "p"} {set ct psc; set df psd} else {set ct nsc; set df nsd}
    rect $df [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect $ct [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    vw m1 $x [expr {$y1 - 0.1}] [expr {$y2 + 0.1}] $w
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# a guard ring of tap with contacts, li and metal1 all round (full metal), on the centre
# line of the box x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2 w} {
    set c 0.085
    tapstrip $kind [expr {$x1 - $c}] [expr {$x2 + $c}] $y1 $w
    tapstrip $kind [expr {$x1 - $c}] [expr {$x2 + $c}] $y2 $w
    tapcol $kind $x1 [expr {$y1 - $c}] [expr {$y2 + $c}] $w
    tapcol $kind $x2 [expr {$y1 - $c}] [expr {$y2 + $c}] $w
}

# a port: label on metal at (x, y), declared with its place in the schematic's order
proc pin {name layer x y idx} {
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    port make $idx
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

# DUMMY FILL
# The kit's chip fill (generate_fill.py, style wafflefill in sky130A.tech) puts 2 um squares
# 0.8 um apart on li and metal1-4 and 5 um squares 1.6 um apart on metal5, 3 um from
# wiring, then finer squares closer in. Here its coarse squares, tied to VSS, since a
# floating square is a net of its own in the extraction (2,200 of them slowed the core bench
# 130 times). li and metal1-4 share one grid, so that a square ties to the one above by a
# via and to its neighbours by necks; metal5 ties down to the metal4 squares under it.
#   layer: size spacing neck via-half-size (the via to the layer below)
set fillgrid {
    li {2.0 0.8 0.5 0}
    m1 {2.0 0.8 0.5 0.085}
    m2 {2.0 0.8 0.5 0.13}
    m3 {2.0 0.8 0.5 0.14}
    m4 {2.0 0.8 0.5 0.16}
    m5 {5.0 1.6 1.6 0.59}
}
# the via from each layer to the one above
array set fillvia {li mcon m1 via1 m2 via2 m3 via3 m4 via4}
set fillkeep 3.0
# the types that block each layer's fill, with a least keep-out where a rule asks more
# (capm.11: 1.34 um from a MIM to other metal3); li also keeps 0.2 um off diffusion and poly
set fillblocks {
    li {locali viali ndiffc pdiffc nsubdiffcont psubdiffcont ndiodec polycont}
    m1 {metal1 viali via1}
    m2 {metal2 via1 via2}
    m3 {metal3 via2 via3 {mimcap 1.34}}
    m4 {metal4 via3 mimcap mimcapcontact}
    m5 {metal5 via4}
    lidev {ndiff pdiff nsubdiff psubdiff ndiode nmos pmos nmoslvt pmoslvt poly}
}

# the cell's rectangles in um, by type, from a flattened copy
proc flat_rects {} {
    global rects
    flatten revdtc_vdtc_flat
    load revdtc_vdtc_flat
    save build/layout/revdtc_vdtc_flat
    load revdtc_vdtc
    cellname delete revdtc_vdtc_flat
    set um [cif scale out]
    set f [open build/layout/revdtc_vdtc_flat.mag]
    set type ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>$} $line -> type]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2]} {
            lappend rects($type) [list [expr {$x1 * $um}] [expr {$y1 * $um}] [expr {$x2 * $um}] [expr {$y2 * $um}]]
        }
    }
    close $f
    file delete build/layout/revdtc_vdtc_flat.mag
}

# the grid of a layer: square i, j at x ((i + 0.5) p), y (yb + j p), i from -nx to nx - 1,
# mirror images i and -i - 1 about x = 0, over the cell (half-width xw, height yh); a row
# lies on the input pair's centre, so that the grid turns into itself about it
proc fill_geom {layer xw yh} {
    global fillgrid fillkeep fillturn
    lassign [dict get $fillgrid $layer] s sep
    set p [expr {$s + $sep}]
    set nx [expr {int(floor(($xw - $fillkeep) / $p + 0.5 - $s / (2.0 * $p)))}]
    set yc [lindex $fillturn 0]
    set yb [expr {$yc - $p * floor(($yc - $fillkeep - $s / 2.0) / $p + 1e-9)}]
    set ny [expr {int(floor(($yh - $fillkeep - $s / 2.0 - $yb) / $p)) + 1}]
    return [list $s $p $nx $yb $ny]
}

# the squares of a layer that keep clear of obs (each x1 y1 x2 y2 keep-out), as "i,j",
# a square only where its mirror image is clear too
proc fill_free {layer obs xw yh} {
    lassign [fill_geom $layer $xw $yh] s p nx yb ny
    foreach item $obs {
        lassign $item x1 y1 x2 y2 k
        set ilo [expr {max(-$nx, int(floor(($x1 - $k - $s / 2.0) / $p - 0.5 + 1e-6)) + 1)}]
        set ihi [expr {min($nx - 1, int(ceil(($x2 + $k + $s / 2.0) / $p - 0.5 - 1e-6)) - 1)}]
        set jlo [expr {max(0, int(floor(($y1 - $k - $s / 2.0 - $yb) / $p + 1e-6)) + 1)}]
        set jhi [expr {min($ny - 1, int(ceil(($y2 + $k + $s / 2.0 - $yb) / $p - 1e-6)) - 1)}]
        for {set i $ilo} {$i <= $ihi} {incr i} {
            for {set j $jlo} {$j <= $jhi} {incr j} {set occ($i,$j) 1}
        }
    }
    # over the input pair, whose halves are a half turn of each other, a square goes in
    # only where its half-turn image is clear too
    lassign $::fillturn yc dy
    set jc [expr {round(($yc - $yb) / $p)}]
    set free {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set m [expr {-$i - 1}]
            set js [list $j]
            if {abs($yb + $j * $p - $yc) <= $dy} {lappend js [expr {2 * $jc - $j}]}
            set ok 1
            foreach jj $js {
                if {$jj < 0 || $jj >= $ny || [info exists occ($i,$jj)] || [info exists occ($m,$jj)]} {set ok 0}
            }
            if {$ok} {lappend free $i,$j $m,$j}
        }
    }
    return $free
}

# union-find over squares named layer:i,j
proc uf_find {a} {
    global ufp
    while {$ufp($a) ne $a} {set a [set ufp($a) $ufp($ufp($a))]}
    return $a
}
proc uf_join {a b} {
    global ufp
    set ufp([uf_find $a]) [uf_find $b]
}

# every layer's squares, joined by necks and vias and tied to the VSS spines (metal3 at
# x = +-xs, from y1 to y2) by metal4 straps from the outer column; only squares so tied
# are drawn; returns the count a layer
proc fill_all {xw yh xs y1 y2} {
    global rects fillgrid fillkeep fillblocks fillvia ufp
    flat_rects
    set layers {li m1 m2 m3 m4 m5}
    foreach layer $layers {
        set obs {}
        foreach tk [dict get $fillblocks $layer] {
            lassign [concat $tk 0] t kmin
            if {![info exists rects($t)]} continue
            foreach r $rects($t) {lappend obs [concat $r [expr {max($fillkeep, $kmin)}]]}
        }
        if {$layer eq "li"} {
            foreach t [dict get $fillblocks lidev] {
                if {[info exists rects($t)]} {foreach r $rects($t) {lappend obs [concat $r 0.2]}}
            }
        }
        set sqs($layer) [fill_free $layer $obs $xw $yh]
        foreach k $sqs($layer) {set ufp($layer:$k) $layer:$k; set on($layer:$k) 1}
    }
    set ufp(VSS) VSS
    # necks to the right and up, vias to the same square above
    foreach layer $layers up {m1 m2 m3 m4 "" ""} {
        foreach k $sqs($layer) {
            lassign [split $k ,] i j
            foreach n [list [expr {$i + 1}],$j $i,[expr {$j + 1}]] {
                if {[info exists on($layer:$n)]} {uf_join $layer:$k $layer:$n}
            }
            if {$up ne "" && [info exists on($up:$k)]} {uf_join $layer:$k $up:$k}
        }
    }
    lassign [fill_geom m4 $xw $yh] s4 p4 nx4 yb4
    lassign [fill_geom m5 $xw $yh] s5 p5 nx5 yb5
    foreach k $sqs(m5) {
        lassign [split $k ,] i j
        set x5 [expr {($i + 0.5) * $p5}]
        set y5 [expr {$yb5 + $j * $p5}]
        foreach k4 $sqs(m4) {
            lassign [split $k4 ,] i4 j4
            if {abs(($i4 + 0.5) * $p4 - $x5) <= ($s5 - $s4) / 2.0 - 0.2 && abs($yb4 + $j4 * $p4 - $y5) <= ($s5 - $s4) / 2.0 - 0.2} {
                uf_join m5:$k m4:$k4
                lappend down($k) $k4
            }
        }
    }
    set straps {}
    foreach k $sqs(m4) {
        lassign [split $k ,] i j
        set y [expr {$yb4 + $j * $p4}]
        if {($i == $nx4 - 1 || $i == -$nx4) && $y > $y1 + 0.5 && $y < $y2 - 0.5} {
            uf_join m4:$k VSS
            lappend straps $k
        }
    }
    # draw what is tied
    set root [uf_find VSS]
    set counts {}
    foreach layer $layers up {m1 m2 m3 m4 m5 ""} {
        set wn [lindex [dict get $fillgrid $layer] 2]
        lassign [fill_geom $layer $xw $yh] s p nx yb
        set h [expr {$s / 2.0}]
        set n 0
        foreach k $sqs($layer) {
            if {[uf_find $layer:$k] ne $root} continue
            incr n
            lassign [split $k ,] i j
            set x [expr {($i + 0.5) * $p}]
            set y [expr {$yb + $j * $p}]
            sq $layer $x $y $h
            if {[info exists on($layer:[expr {$i + 1}],$j)]} {hw $layer $x [expr {$x + $p}] $y $wn}
            if {[info exists on($layer:$i,[expr {$j + 1}])]} {vw $layer $x $y [expr {$y + $p}] $wn}
            if {$up eq "m5"} continue
            if {$up ne "" && [info exists on($up:$k)]} {sq $fillvia($layer) $x $y [lindex [dict get $fillgrid $up] 3]}
        }
        lappend counts $layer $n/[llength $sqs($layer)]
    }
    # metal5 to metal4: a via on each metal4 square under a metal5 square
    foreach k [array names down] {
        if {[uf_find m5:$k] ne $root} continue
        foreach k4 $down($k) {
            lassign [split $k4 ,] i j
            sq via4 [expr {($i + 0.5) * $p4}] [expr {$yb4 + $j * $p4}] [lindex [dict get $fillgrid m5] 3]
        }
    }
    foreach k $straps {
        lassign [split $k ,] i j
        set x [expr {($i + 0.5) * $p4}]
        set xe [expr {$i < 0 ? -$xs : $xs}]
        set y [expr {$yb4 + $j * $p4}]
        hw m4 $x [expr {$xe + ($i < 0 ? -0.2 : 0.2)}] $y 0.6
        sq via3 $xe $y 0.16
    }
    return $counts
}

proc main {} {
    global yvin yvss frame
    file delete -force build/layout/revdtc_vdtc.gds
    drc off
    snap internal
    load revdtc_vdtc -silent
    box values 0 0 0 0

    # FLOOR PLAN
    # x = 0 is the axis: the VINP/DRP/VTP side left, VINN/DRN/VTN right. Bottom to top:
    # VSS edge rail with the VINP, VSS, VINN pins; input pair and tail in their n-tap ring;
    # the two mirror rows in their p-tap ring; timing capacitors and the CLK diode; logic
    # (n row, channel, p row); VIN edge rail with the CLK, UP, DNB pins. VSS and VIN spines
    # (metal3) at both sides join the rails and rings.
    set U 21.5         ;# mirror unit pitch: two L 10 fingers and 0.63 um of gap
    set xdum [expr {1.5 * $U + 10.435 + 0.63 + 5.29}]   ;# mirror end dummies
    set xmr [expr {$xdum + 5.29 + 0.7}]                 ;# mirror ring sides
    set xvin [expr {$xmr + 1.0}]                        ;# VIN spines
    set xout [expr {$xvin + 1.3}]                       ;# VSS spines
    set xw [expr {$xout + 0.6}]                         ;# cell edges
    set xdrop 4.35     ;# VTP, VTN risers: clear of the n row's metal3 pins
    set xdr 1.6        ;# DRP, DRN risers
    set xpin 1.0       ;# VINP, VINN pins, the VSS shield between them at 0
    set pitch 0.75     ;# channel tracks

    set ybr 0.5        ;# VSS edge rail
    set yj 2.0         ;# VINP, VINN jogs to the pins
    set yprb 3.3       ;# pair ring, bottom side
    set yp [expr {$yprb + 0.205 + 0.55 + 7.44}]          ;# pair centre
    set ytl [expr {$yp + 7.44 + 0.8 + 1.51}]             ;# tail centre
    set yprt [expr {$ytl + 1.96 + 0.9}]                  ;# pair ring, top side
    set ymrb [expr {$yprt + 1.6}]                        ;# mirror ring, bottom side
    set yb [expr {$ymrb + 4.4}]                          ;# bottom mirror row
    set ytr [expr {$yb + 3.6}]                           ;# top mirror row
    set ymrt [expr {$ytr + 4.4}]                         ;# mirror ring, top side
    set ycap [expr {$ymrt + 3.0}]                        ;# timing capacitors
    set yvss [expr {$ycap + 4.6}]                        ;# logic VSS rail
    set ynr [expr {$yvss + 2.05}]

    # INPUT PAIR
    # 18 fingers W 37.5 / L 0.5: dummy, 8 two-finger units ABBA BAAB (A = XPP, B = XPN), dummy;
    # 8 fingers a device, 300 um. Drawn in the pair's own frame, fingers upright, then turned a
    # quarter left about the pair's centre: the A gate line lands left of the axis, the B gate
    # line right, mirror images. Each unit's drain lies between two TAIL sources shared with
    # its neighbours. The pattern turns into itself, A for B, under a half turn, as do the
    # straps (DRP over TAIL on the left, DRN on the right) and gates. Contacts over the middle
    # 45 % of each finger: less drain-to-TAIL wiring capacitance.
    set frame [list 0 $yp 1]
    set punits {A B B A B A A B}
    set nu [llength $punits]
    set nfp [expr {2 * $nu + 2}]
    set wp [expr {300.0 / $nu}]        ;# a device's 300 um over its nu fingers
    set hp [expr {$wp / 2.0}]          ;# half a finger
    set dxp 0.79
    dev XPAIR sky130_fd_pr__pfet_01v8_lvt 0 0 [list w $wp l 0.5 nf $nfp guard 0 topc 1 botc 1 diffcov 45 viasrc 45 viadrn 45]
    set xp0 [expr {-$nfp / 2.0 * $dxp}]
    set xa -1e9
    set xb 1e9
    for {set k 0} {$k <= $nfp} {incr k} {
        set x [expr {$xp0 + $k * $dxp}]
        if {$k % 2 == 1 || $k == 0 || $k == $nfp} {
            v1 $x 0
        } elseif {[lindex $punits [expr {$k / 2 - 1}]] eq "A"} {
            v1 $x 1.6
            set xa [expr {max($xa, $x)}]
        } else {
            v1 $x -1.6
            set xb [expr {min($xb, $x)}]
        }
    }
    set yg [expr {$hp + 0.76}]         ;# gate lines
    for {set f 1} {$f <= 2 * $nu} {incr f} {
        set x [expr {$xp0 + ($f + 0.5) * $dxp}]
        if {[lindex $punits [expr {($f - 1) / 2}]] eq "A"} {
            rect m1 [expr {$x - 0.23}] [expr {$hp + 0.205}] [expr {$x + 0.23}] [expr {$hp + 0.92}]
            v1 $x $yg
        } else {
            rect m1 [expr {$x - 0.23}] [expr {-$hp - 0.92}] [expr {$x + 0.23}] [expr {-$hp - 0.205}]
            v1 $x [expr {-$yg}]
        }
    }
    # dummy gates: to the outer TAIL columns
    foreach k [list 0 $nfp] f [list 0 [expr {$nfp - 1}]] {
        set x [expr {$xp0 + $k * $dxp}]
        set xf [expr {$xp0 + ($f + 0.5) * $dxp}]
        rect m1 [expr {min($x, $xf) - 0.23}] [expr {$hp + 0.205}] [expr {max($x, $xf) + 0.23}] [expr {$hp + 0.435}]
        vw m1 $x 1.8 [expr {$hp + 0.435}] 0.23
    }
    # TAIL, DRP and DRN straps over the whole pair, gate lines over the inner fingers
    set xpe [expr {-$xp0 + 0.3}]
    foreach y [list 0 1.6 -1.6] {hw m2 [expr {-$xpe}] $xpe $y 0.3}
    hw m2 [expr {-$xpe + $dxp}] [expr {$xpe - $dxp}] $yg 0.3
    hw m2 [expr {-$xpe + $dxp}] [expr {$xpe - $dxp}] [expr {-$yg}] 0.3
    if {abs($xa + $xb) > 0.001} {fail "DRP and DRN straps are not mirror images"}
    set frame {0 0 0}
    set ypt [expr {$yp + $xpe}]        ;# top end of the turned straps

    # VINP AND VINN TO THE PINS
    # gate lines down past the ring, jogs in metal3 to the pins at -xpin and xpin; VSS shield
    # between the pins, from the edge rail
    foreach sgn {-1 1} {
        set x [expr {$sgn * $yg}]
        vw m2 $x [expr {$yp - $xpe + $dxp}] [expr {$yj - 0.19}] 0.3
        v2 $x $yj
        hw m3 $x [expr {$sgn * $xpin}] $yj 0.4
        v2 [expr {$sgn * $xpin}] $yj
        vw m2 [expr {$sgn * $xpin}] 0 $yj 0.4
    }
    vw m2 0 0 [expr {$yj + 0.19}] 0.4
    v1 0 $ybr

    # TAIL
    # 8 fingers W 2 / L 2 (the schematic's m=8) in the pair's well over the pair; its VIN
    # strap ends on the ring; TAIL rises from the pair's strap in metal3; PT runs the cell's
    # full width (the same beside the VTP and VTN sides), its pin on the left edge
    dev XMT sky130_fd_pr__pfet_01v8 0 $ytl {w 2 l 2 nf 8 guard 0 topc 1 botc 1}
    set dxt 2.29
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {($k - 4) * $dxt}]
        if {$k % 2 == 0} {v1 $x [expr {$ytl - 0.5}]} else {v1 $x [expr {$ytl + 0.5}]}
    }
    for {set f 0} {$f < 8} {incr f} {
        set x [expr {($f - 3.5) * $dxt}]
        rect m1 [expr {$x - 0.23}] [expr {$ytl + 1.205}] [expr {$x + 0.23}] [expr {$ytl + 1.96}]
        v1 $x [expr {$ytl + 1.8}]
    }
    set xpr 20.8                       ;# pair ring sides
    hw m2 [expr {-$xw}] $xw [expr {$ytl + 1.8}] 0.3
    hw m2 [expr {-3 * $dxt - 0.3}] [expr {3 * $dxt + 0.3}] [expr {$ytl + 0.5}] 0.3
    hw m2 [expr {-$xpr}] $xpr [expr {$ytl - 0.5}] 0.3
    foreach sgn {-1 1} {v1 [expr {$sgn * $xpr}] [expr {$ytl - 0.5}]}
    vw m3 0 $ypt [expr {$ytl + 0.5}] 0.36
    v2 0 $ypt
    v2 0 [expr {$ytl + 0.5}]

    # PAIR WELL AND RING
    rect nwell [expr {-$xpr - 0.5}] [expr {$yprb - 0.5}] [expr {$xpr + 0.5}] [expr {$yprt + 0.5}]
    ring n [expr {-$xpr}] $yprb $xpr $yprt 0.5

    # FOLDING MIRRORS
    # two rows of four units, each unit two fingers W 1.25 / L 10 of two devices about a
    # shared VSS source; a dummy finger at each row end. A = DP, B = DN, C = OP, D = ON:
    #   top    A B | C D | C D | A B      bottom  D C | B A | B A | D C
    # Each device has one finger in each unit, two in each row: equal first and second
    # moments in x and y for all four, each device's fingers half with the source on either
    # side, and each row mirrors into itself with DP for DN, OP for ON. Gates and the diode
    # drains (DRP, DRN) face inward, to a DRP and a DRN track between the rows; sources and
    # the output drains (VTP, VTN) go outward to four tracks a row, so that no DRP or DRN
    # wire meets a VTP or VTN wire but where the VTP and VTN risers cross the two gate
    # tracks. The output tracks' order turns over from row to row for equal column lengths:
    #   top (upward)       VSS VTP VTN VSS      bottom (downward)  VSS VTN VTP VSS
    set mrows {
        top    {A B C D C D A B} {VSS VTP VTN VSS2}
        bottom {D C B A B A D C} {VSS VTN VTP VSS2}
    }
    array set dnet {A DRP B DRN C VTP D VTN}
    array set gnet {A DRP B DRN C DRP D DRN}
    set yg1 [expr {$yb + 2.0}]          ;# DRP gate track
    set yg2 [expr {$yb + 1.3}]          ;# DRN gate track
    foreach k {g top bottom} {
        set ytrack($k,DRP) $yg1
        set ytrack($k,DRN) $yg2
    }
    foreach {row pattern order} $mrows {
        if {$row eq "top"} {
            set y0 $ytr; set s 1; set par {w 1.25 l 10 nf 2 guard 0 topc 0 botc 1 polycov 30 viagate 30}
            set dpar {w 1.25 l 10 nf 1 guard 0 topc 0 botc 1 polycov 30 viagate 30}
        } else {
            set y0 $yb; set s -1; set par {w 1.25 l 10 nf 2 guard 0 topc 1 botc 0 polycov 30 viagate 30}
            set dpar {w 1.25 l 10 nf 1 guard 0 topc 1 botc 0 polycov 30 viagate 30}
        }
        set i 0
        foreach net $order {set ytrack($row,$net) [expr {$y0 + $s * (1.4 + 0.7 * $i)}]; incr i}
        set ypad [expr {$y0 - $s * 0.75}]   ;# gate pads
        set cols {}
        for {set u 0} {$u < 4} {incr u} {
            set xu [expr {($u - 1.5) * $U}]
            dev XMIR_${row}_$u sky130_fd_pr__nfet_01v8_lvt $xu $y0 $par
            set fl [lindex $pattern [expr {2 * $u}]]
            set fr [lindex $pattern [expr {2 * $u + 1}]]
            lappend cols [list [expr {$xu - 10.29}] $dnet($fl)] [list $xu VSS] [list [expr {$xu + 10.29}] $dnet($fr)]
            foreach f [list $fl $fr] xf [list [expr {$xu - 5.145}] [expr {$xu + 5.145}]] {
                # gate stub: toward the axis in the top row, away from it in the bottom row,
                # so that the rows' stubs never share an x
                set xs [expr {$xf - $s * ($xf < 0 ? -1.0 : 1.0)}]
                set yt2 $ytrack(g,$gnet($f))
                vw m1 $xs $ypad [expr {$yt2 - $s * 0.16}] 0.26
                v1 $xs $yt2
                lappend gx($gnet($f)) $xs
            }
        }
        foreach sgn {-1 1} {
            set xd [expr {$sgn * $xdum}]
            dev XDUM_${row}_$sgn sky130_fd_pr__nfet_01v8_lvt $xd $y0 $dpar
            lappend cols [list [expr {$xd - 5.145}] VSS] [list [expr {$xd + 5.145}] VSS]
            # dummy gate to its outer source column
            set xo [expr {$xd + $sgn * 5.145}]
            rect m1 [expr {min($xd, $xo) - 0.13}] [expr {$ypad - 0.115}] [expr {max($xd, $xo) + 0.13}] [expr {$ypad + 0.115}]
            vw m1 $xo [expr {$ypad - $s * 0.115}] [expr {$y0 + $s * 0.3}] 0.26
        }
        foreach c $cols {
            lassign $c x net
            set yt2 $ytrack($row,$net)
            if {$net in {DRP DRN}} {
                # diode drain: inward to its gate track
                vw m1 $x [expr {$y0 - $s * 0.3}] [expr {$yt2 - $s * 0.16}] 0.26
                lappend gx($net) $x
            } else {
                vw m1 $x [expr {$y0 + $s * 0.3}] [expr {$yt2 + $s * 0.16}] 0.26
                lappend sx($row,$net) $x
            }
            v1 $x $yt2
        }
    }
    # tracks over their contacts and risers; VSS tracks to the ring; DRP and DRN over the
    # whole row, alike
    set riser(DRP) [expr {-$xdr}]
    set riser(DRN) $xdr
    set riser(VTP) [expr {-$xdrop}]
    set riser(VTN) $xdrop
    foreach row {top bottom} {
        foreach net {VTP VTN} {
            set xs [concat $sx($row,$net) $riser($net)]
            hw m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $ytrack($row,$net) 0.3
            v2 $riser($net) $ytrack($row,$net)
        }
        foreach net {VSS VSS2} {
            hw m2 [expr {-$xmr}] $xmr $ytrack($row,$net) 0.3
            foreach sgn {-1 1} {v1 [expr {$sgn * $xmr}] $ytrack($row,$net)}
        }
    }
    set xge [expr {max([tcl::mathfunc::max {*}$gx(DRP)], -[tcl::mathfunc::min {*}$gx(DRP)], [tcl::mathfunc::max {*}$gx(DRN)], -[tcl::mathfunc::min {*}$gx(DRN)]) + 0.25}]
    foreach net {DRP DRN} {
        hw m2 [expr {-$xge}] $xge $ytrack(g,$net) 0.3
        v2 $riser($net) $ytrack(g,$net)
    }
    # p-tap ring, full metal
    ring p [expr {-$xmr}] $ymrb $xmr $ymrt 0.5

    # DRP AND DRN RISERS
    # metal3 from the pair's straps to the upper gate track, mirror images
    set ymtop [expr {$yg1 + 0.18}]
    foreach sgn {-1 1} {
        set x [expr {$sgn * $xdr}]
        v2 $x $ypt
        vw m3 $x $ypt $ymtop 0.36
    }

    # TIMING CAPACITORS
    # mirror images beside the risers: top plates (metal4) reach in to the VTP and VTN risers,
    # bottom plates (metal3, VIN) out to the VIN spines
    set cw 4.2         ;# capacitor side, as in the schematic
    set xcap 9.0
    dev XCP sky130_fd_pr__cap_mim_m3_1 [expr {-$xcap}] $ycap [list w $cw l $cw] h
    dev XCN sky130_fd_pr__cap_mim_m3_1 $xcap $ycap [list w $cw l $cw]
    foreach sgn {-1 1} {
        hw m4 [expr {$sgn * ($xdrop - 0.18)}] [expr {$sgn * ($xcap - 0.73)}] $ycap 1.0
        v3 [expr {$sgn * $xdrop}] $ycap
        hw m3 [expr {$sgn * ($xcap + 2.0)}] [expr {$sgn * $xvin}] $ycap 1.0
    }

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
        {XDN1 0.42 0.15 D1 X VSS} {XDN2 0.42 3 D2 D1 VSS} {XDN3 0.42 1 D3 D2 VSS}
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
    # RSTB's track reaches as far past the axis on the VTP side as on the VTN side, so that
    # both timing nodes' risers cross it and lie beside it alike
    set lo(RSTB) [expr {min($lo(RSTB), -$xdrop - 0.5)}]
    set hi(RSTB) [expr {max($hi(RSTB), $xdrop + 0.5)}]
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
    set ytop [expr {$yvin + 0.7}]
    set ydio [expr {$yvss - 1.4}]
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
            # output and clock ports: the stub goes on up to the cell's top edge; CLK's
            # also down to its antenna diode
            if {$net in {CLK UP DNB} && ![info exists portx($net)]} {
                set portx($net) $x
                vw m3 $x $base $ytop 0.36
                if {$net eq "CLK"} {
                    vw m3 $x $base $ydio 0.36
                    dev XDA sky130_fd_pr__diode_pw2nd_05v5 $x $ydio {}
                    v12 $x $ydio
                }
            }
        }
    }
    foreach net [array names track] {
        hw m2 [expr {$lo($net) - 0.25}] [expr {$hi($net) + 0.25}] $ytrack($net) 0.38
    }

    # VTP AND VTN RISERS
    # metal3 from the lower of the bottom row's two output tracks past the capacitors to the
    # channel's top track; equal lengths
    foreach sgn {-1 1} {
        set x [expr {$sgn * $xdrop}]
        vw m3 $x [expr {$ytrack(bottom,VTP) - 0.18}] [expr {$ytrack(VTP) + 0.18}] 0.36
        v2 $x $ytrack(VTP)
    }

    # LOGIC RAILS AND WELL
    tapstrip p [expr {-$xw + 0.3}] [expr {$xw - 0.3}] $yvss 0.6
    tapstrip n [expr {$xend(p-1) - 0.5}] [expr {$xend(p1) + 0.5}] $yvin 0.6
    rect m1 [expr {-$xw}] [expr {$yvin - 0.3}] $xw $ytop
    rect nwell [expr {$xend(p-1) - 1.2}] [expr {$ypr - 2.9}] [expr {$xend(p1) + 1.2}] $ytop

    # EDGE RAILS AND SPINES
    # VSS along the lower edge, VIN along the upper; metal3 spines at both sides: VSS from
    # the lower rail by the mirror ring to the logic's VSS rail, VIN from the pair ring by the
    # capacitors' bottom plates to the upper rail
    tapstrip p [expr {-$xw + 0.3}] [expr {$xw - 0.3}] $ybr 0.6
    rect m1 [expr {-$xw}] 0 $xw [expr {$ybr + 0.3}]
    set ymm [expr {($ymrb + $ymrt) / 2.0}]
    set ypm [expr {($yprb + $yprt) / 2.0}]
    foreach sgn {-1 1} {
        set x [expr {$sgn * $xout}]
        vw m3 $x [expr {$ybr - 0.5}] [expr {$yvss + 0.5}] 1.0
        hw m1 [expr {$sgn * $xmr}] $x $ymm 1.0
        foreach y [list $ybr $ymm $yvss] {v12 $x $y}
        set x [expr {$sgn * $xvin}]
        vw m3 $x [expr {$ypm - 0.5}] [expr {$yvin + 0.5}] 1.0
        hw m1 [expr {$sgn * $xpr}] $x $ypm 1.0
        foreach y [list $ypm $yvin] {v12 $x $y}
    }

    # DUMMY FILL
    # mirror pairs about the axis, tied to VSS: the matched parts see equal fill, and the
    # chip's coarse fill finds no room beside them
    set ::fillturn [list $yp [expr {$xpe + 0.5}]]
    set fillcount [fill_all $xw $ytop $xout [expr {$ybr - 0.5}] [expr {$yvss + 0.5}]]

    # PORTS, in the schematic's order
    pin VIN m1 [expr {-$xw + 0.5}] [expr {$ytop - 0.3}] 1
    pin VSS m1 [expr {-$xw + 0.5}] 0.2 2
    pin CLK m3 $portx(CLK) [expr {$ytop - 0.1}] 3
    pin VINP m2 [expr {-$xpin}] 0.1 4
    pin VINN m2 $xpin 0.1 5
    pin PT m2 [expr {-$xw + 0.1}] [expr {$ytl + 1.8}] 6
    pin UP m3 $portx(UP) [expr {$ytop - 0.1}] 7
    pin DNB m3 $portx(DNB) [expr {$ytop - 0.1}] 8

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
    gds write build/layout/revdtc_vdtc.gds
    set um [cif scale out]
    puts "revdtc_vdtc: pins VINP [g [expr {-$xpin}]], VSS 0, VINN [g $xpin] (lower edge, metal2);\
        CLK [g $portx(CLK)], UP [g $portx(UP)], DNB [g $portx(DNB)] (upper edge, metal3); PT left edge at y [g [expr {$ytl + 1.8}]]"
    puts "revdtc_vdtc: [format %.2f [expr {[box width] * $um}]] x [format %.2f [expr {[box height] * $um}]] um,\
        $ntracks channel tracks; fill squares $fillcount; wrote build/layout/revdtc_vdtc.gds"
}

if {[catch {main} err]} {
    fail "$err\n$::errorInfo"
}
exit 0
