# FLOORPLAN (um), origin at the centre of the cell, 109.86 x 59.2
#   y 23.6..29.6     VIN pin, top edge: met2, met3 and met4 stacked
#   y 2.2..22.2      upper row of five MIM units
#   y 1.46..9.66     row A: 120 fingers of 5/0.15 between two dummy fingers,
#                    gate bus gA above it, sources up into the VIN met2 plane
#   y -1.25..1.25    gate bus gB (met1) under the VOUT met2 band; the VG
#                    stack from met4 lands on it at x = 0
#   y -9.66..-1.46   row B, row A mirrored: sources down, drains up
#   y -22.2..-2.2    lower row of five MIM units
#   y -29.6..-23.6   VOUT pin, bottom edge: met3 and met4 stacked
#   x 53.9..54.93    VG pin, met4, at the centre of the right edge
# The drains of both rows feed the VOUT band, whose via2 rows reach the met3
# plane of the MIM bottom plates in the 4.4 um gap between the MIM rows; the
# met4 of the top plates crosses that gap as the VG bar. The sources feed a
# VIN met2 plane round the rows, which rises to the top edge. The gate buses
# gA, gB and gC are joined by met1 bars at both ends of the rows.

set out build/layout
set pfet sky130::sky130_fd_pr__pfet_01v8
set mim sky130::sky130_fd_pr__cap_mim_m3_1
set p 0.48          ;# finger pitch of the generator at L 0.15
set nf 122          ;# a row: 120 fingers and a dummy at each end
set xc 54.93        ;# half width: five MIM units at 22 um
set yc 29.6         ;# half height
set xb 31.6         ;# outer edge of the gate bars
set xh 29.3         ;# half width of the hole in the VIN plane, 0.28 um (wide-metal
                    ;# spacing) outside the first source strip
array set row {A 3.955 B -3.955}   ;# row centres

proc f {v} { format %.3fum $v }

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] \
        [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] \
        [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    erase $layer
}

# a kit device centred on (x, y); identical devices share one generated cell
proc device {name gen x y params} {
    global made
    set key "$gen $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell $gen {*}$params]
        if {[cellname list exists $made($key)] == 0} { error "the generator drew nothing for $name" }
    }
    box values 0 0 0 0
    getcell $made($key) child 0um 0um parent [f $x] [f $y]
    identify $name
}

# source/drain strip j (0 and 122 are the dummies' outer strips) and gate i
proc strip {j} { expr {($j - 61) * $::p} }
proc gate {i} { expr {($i - 60.5) * $::p} }

# labelled pin over a whole rectangle, numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c $layer
    port make $idx
}

# One row centred on y0; s is the side (+1 up, -1 down) its sources leave.
# At L 0.15 the generator alternates the gate contacts, even fingers below,
# so each dummy's contact lies on the side its neighbour leaves free.
proc row {tag y0 s} {
    global pfet nf
    device XMP_$tag $pfet 0 $y0 [list w 5 l 0.15 nf $nf guard 0]
    set lo [expr {$y0 - 2.5}]           ;# diffusion
    set hi [expr {$y0 + 2.5}]

    # DUMMIES: gate contact and both strips on VIN
    rect m1 [expr {[strip 0] - 0.145}] [expr {$lo - 0.435}] [expr {[strip 1] + 0.145}] [expr {$lo + 0.2}]
    rect m1 [expr {[strip 121] - 0.145}] [expr {$hi - 0.2}] [expr {[strip 122] + 0.145}] [expr {$hi + 0.435}]

    # STRIPS: widened for via1, each under its own met2 strip; sources (odd)
    # run 0.5 um past the outer diffusion edge into the VIN plane, drains
    # (even) 0.46 um past the inner edge into the VOUT band. Drains stop
    # 0.6 um short of the plane, as the sources' last 0.28 um before it
    # count as wide metal.
    set outer [expr {$s > 0 ? $hi : $lo}]
    set inner [expr {$s > 0 ? $lo : $hi}]
    for {set j 1} {$j <= 121} {incr j} {
        set x [strip $j]
        rect m1 [expr {$x-0.145}] $lo [expr {$x+0.145}] $hi
        if {$j % 2} {
            rect via1 [expr {$x-0.13}] [expr {$lo+0.145}] [expr {$x+0.13}] [expr {$hi-0.145}]
            rect m2 [expr {$x-0.145}] [expr {$inner + $s*0.045}] [expr {$x+0.145}] [expr {$outer + $s*0.5}]
        } else {
            rect via1 [expr {$x-0.13}] [expr {$inner + $s*0.145}] [expr {$x+0.13}] [expr {$outer - $s*0.3}]
            rect m2 [expr {$x-0.145}] [expr {$inner - $s*0.455}] [expr {$x+0.145}] [expr {$outer - $s*0.2}]
        }
    }
}

# the part of a gate bus over the real pads of one side (gates first to
# last, every other one); the rest of the bus keeps 0.16 um off that pad
# row, clear of the dummies' pads, and runs on to the end bars
proc padrun {y1 y2 first last} {
    rect m1 [expr {[gate $first] - 0.145}] $y1 [expr {[gate $last] + 0.145}] $y2
}

proc draw {} {
    global out mim xc yc xb xh row
    file mkdir $out
    cellname create revdtc_pass
    load revdtc_pass
    drc off

    # VIN (met2): a plane round the rows with a hole for the drains
    rect m2 -$xc -22.0 $xc $yc
    clear m2 -$xh -6.9 $xh 6.9

    # PASS DEVICE: two rows, sources outward, drains to the middle
    row A $row(A) 1
    row B $row(B) -1

    # GATE BUSES (met1): gA 3 um, gB 2.5 um, gC 3 um, fed from gB's centre
    set ya [expr {$row(A) + 2.705}]
    padrun $ya [expr {$ya + 3}] 1 119
    rect m1 -$xb [expr {$ya + 0.39}] $xb [expr {$ya + 3}]
    padrun -0.88 1.25 2 120
    padrun -1.25 0.88 1 119
    rect m1 -$xb -0.86 $xb 0.86
    padrun [expr {-$ya - 3}] -$ya 2 120
    rect m1 -$xb [expr {-$ya - 3}] $xb [expr {-$ya - 0.39}]
    foreach s {-1 1} {
        rect m1 [expr {$s*($xb - 2)}] [expr {-$ya - 3}] [expr {$s*$xb}] [expr {$ya + 3}]
    }

    # N-WELL AND TAP RING: n-tap, li and met1, on VIN
    rect nwell -33.0 -11.1 33.0 11.1
    box values 0 0 0 0
    sky130::guard_ring 64.6 20.8 [dict merge $sky130::ruleset \
        {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1 \
         viagb 90 viagt 90 viagl 90 viagr 90}]
    property FIXED_BBOX {}
    foreach x {-32.3 32.3} {
        rect m1 [expr {$x-0.2}] -10.6 [expr {$x+0.2}] 10.6
        rect via1 [expr {$x-0.13}] -9.8 [expr {$x+0.13}] 9.8
    }
    foreach y {-10.4 10.4} {
        rect m1 -32.5 [expr {$y-0.2}] 32.5 [expr {$y+0.2}]
        rect via1 -31.5 [expr {$y-0.13}] 31.5 [expr {$y+0.13}]
    }

    # VOUT (met2): the band between the rows, with a hole for the VG stack
    rect m2 -28.465 -1.2 28.465 1.2
    clear m2 -1.7 -0.65 1.7 0.65

    # MIM UNITS: 20 x 20 um, bottom plates on one met3 plane (VOUT); a 22 um
    # pitch keeps each top plate's met4 0.55 um from the next unit's bottom-plate strip
    set i 0
    foreach yu {12.2 -12.2} {
        foreach c {0 1 2 3 4} {
            device XCC_$i $mim [expr {-44.0 + 22.0*$c}] $yu {w 20 l 20}
            incr i
        }
    }
    rect m3 -$xc -$yc $xc 22.4
    clear m3 -2.45 -1.15 2.45 1.15
    foreach x1 {-28.3 2.65} x2 {-2.65 28.3} {   ;# band to plane, about 320 cuts each
        rect via2 $x1 -1.05 $x2 1.05
    }

    # VG: top plates joined across the gap by a met4 bar, down to gB at x = 0
    foreach c {0 1 2 3 4} {
        set x [expr {-44.0 + 22.0*$c}]
        rect m4 [expr {$x - 10.535}] -2.395 [expr {$x + 9.075}] 2.395
    }
    rect m4 -54.535 -1.6 $xc 1.6
    rect m2 -1.5 -0.45 1.5 0.45       ;# 16 via1, 12 via2, 16 via3: under 1 ohm
    rect via1 -1.3 -0.3 1.3 0.3
    rect via2 -1.3 -0.35 1.3 0.35
    rect m3 -2.0 -0.7 2.0 0.7
    rect via3 -1.7 -0.4 1.7 0.4

    # PIN STRIPS: VIN on top (met2 to met4), VOUT below (met3 to met4)
    set yp [expr {$yc - 6}]
    rect m3 -$xc $yp $xc $yc
    rect m4 -$xc $yp $xc $yc
    rect via2 [expr {0.3-$xc}] [expr {$yp+0.3}] [expr {$xc-0.3}] [expr {$yc-0.3}]
    rect via3 [expr {0.3-$xc}] [expr {$yp+0.3}] [expr {$xc-0.3}] [expr {$yc-0.3}]
    rect m4 -$xc -$yc $xc -$yp
    rect via3 [expr {0.3-$xc}] [expr {0.3-$yc}] [expr {$xc-0.3}] [expr {-0.3-$yp}]

    # PORTS, in the schematic's order
    pin VIN m4 -$xc $yp $xc $yc 1
    pin VG m4 [expr {$xc - 1.0}] -1.6 $xc 1.6 2
    pin VOUT m4 -$xc -$yc $xc -$yp 3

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
    gds write $out/revdtc_pass.gds
    set um [cif scale out]
    puts "revdtc_pass: [format %.2f [expr {[box width]*$um}]] x [format %.2f [expr {[box height]*$um}]] um, wrote $out/revdtc_pass.gds"
}

if {[catch draw err]} {
    puts stderr "layout/revdtc_pass.tcl: $err"
    exit 1
}
quit -noprompt
