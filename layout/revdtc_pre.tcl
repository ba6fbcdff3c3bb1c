# FLOORPLAN (um): mirrored about x = 0, A (XFP, XDP) left of B (XFN, XDN);
# every VINP wire has a VINN twin at -x and every VREF wire a VOUT twin,
# except that each of the two crossovers runs one net in m2, the other in m1.
#   y 11.45      VSS edge rail over the ring's top; VINP, VSS shield, VINN pins
#                at x = -1, 0, 1 on the upper edge (m2)
#   y 11.2       p-tap ring, VSS
#   y 8.5..10    diodes: dummy, A, B, dummy; A and B share VSS
#   y 6.1, 7.7   gate tracks g1, g2 (m2)
#   y 0..5       followers: dummy, units ABBA BAAB of 2 fingers, dummy; VIN shared
#   y -0.8       VIN track t1; source tracks t2 at -1.6, t3 at -3.2
#   y -5.5..-4   diodes: dummy, B, A, dummy (the common centroid of the pair)
#   y -6.7       p-tap ring, VSS
#   y -7.6       VIN edge rail, fed from t1 at both ends
# Only li, m1 and m2 carry wiring; m3 to m5 hold the dummy fill, mirrored
# about x = 0 and tied to VSS through the shield.

set out build/layout
set fet sky130::sky130_fd_pr__nfet_01v8_lvt
set p 2.29          ;# follower finger pitch (L 2 + 0.29)
set q 8.29          ;# diode finger pitch (L 8 + 0.29)
set xe [expr {9*$p + 1.0}]    ;# side routes: VINP at -xe, VINN at xe
set xr 22.6         ;# ring centre line
set xp 22.9         ;# port ends and cell edges
set xv 22.7         ;# VIN feeds from t1 to the edge rail
set xo 1.0          ;# VINP and VINN pins, the VSS shield between them at 0
array set y {t1 -0.8 t2 -1.6 t3 -3.2 g1 6.1 g2 7.7 dtop 8.5 dbot -5.5 rtop 11.2 rbot -6.7 vin -7.6 top 11.85}

proc f {v} { format %.3fum $v }

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] \
        [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}

# m1 wire 0.23 wide, m2 wire 0.4 wide, on a centre line
proc vm1 {x y1 y2} { rect m1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2 }
proc hm2 {y x1 x2} { rect m2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
proc vm2 {x y1 y2} { rect m2 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2 }

proc via {x y} {
    box values [f [expr {$x-0.13}]] [f [expr {$y-0.13}]] [f [expr {$x+0.13}]] [f [expr {$y+0.13}]]
    sky130::via1_draw
}

# a device from the kit's generator, its diffusion's lower left at (x, y);
# gate contacts on top leave 0.13 um of poly below it, contacts below 0.44 um;
# their m1 pads lie 0.16 to 0.39 um beyond the diffusion
proc device {name x y params} {
    set below [expr {[dict get $params botc] ? 0.44 : 0.13}]
    box values [f $x] [f [expr {$y - $below}]] [f $x] [f [expr {$y - $below}]]
    magic::gencell $::fet $name {*}$params
    select cell $name
    if {[box width] == 0} { error "the generator drew nothing for $name" }
}

# m1 stub from a strip (or gate bridge) at y0 to a track, and its via
proc stub {x y0 yt} {
    vm1 $x $y0 [expr {$yt + ($yt < $y0 ? -0.13 : 0.13)}]
    via $x $yt
}

# P (m2) from (-p, ya) to (p, yb); N (m1) from (p, ya) to (-p, yb)
proc crossover {ya yb} {
    set p $::p
    set ym [expr {($ya + $yb)/2.0}]
    set s [expr {$yb < $ya ? -1 : 1}]
    vm2 -$p [expr {$ya - $s*0.2}] $ym
    rect m2 [expr {-$p-0.2}] [expr {$ym-0.2}] [expr {$p+0.2}] [expr {$ym+0.2}]
    vm2 $p $ym [expr {$yb + $s*0.2}]
    vm1 $p $ya [expr {$ym + $s*0.115}]
    rect m1 [expr {-$p-0.115}] [expr {$ym-0.115}] [expr {$p+0.115}] [expr {$ym+0.115}]
    vm1 -$p [expr {$ym - $s*0.115}] [expr {$yb + $s*0.13}]
    via -$p $yb
}

# DUMMY FILL
# The kit's chip fill puts 2 um squares 0.8 um apart on metal1-4 and 5 um squares
# 1.6 um apart on metal5, 3 um from wiring. Metal3 and up are empty over this cell,
# so they get those squares here: columns mirrored about x = 0 (one on the axis),
# 1.5 um inside the cell's edge so that the top cell's straps beside it keep
# clear. Metal1 and metal2 have no place 3 um from wiring. The squares are tied to
# VSS, since a floating square is a net of its own in the extraction: the metal3
# rows by necks to a spine on the axis and a via onto the VSS shield, each metal4
# square by a via to the one below, each metal5 square to the metal4 one under it.
# No row lies over a crossover (each y range in skip), where one net runs in metal2
# and its twin in metal1: metal3 above would load the two unequally.
proc fill {xw y1 y2 yshield skip} {
    set p 2.8
    set n [expr {int(floor(($xw - 1.5 - 1.0) / $p))}]
    set rows {}
    for {set yr [expr {$y2 - 1.5 - 1.0}]} {$yr >= $y1 + 1.5 + 1.0} {set yr [expr {$yr - $p}]} {
        set clear 1
        foreach {ya yb} $skip {
            if {$yr + 1.0 > $ya - 0.5 && $yr - 1.0 < $yb + 0.5} {set clear 0}
        }
        if {$clear} {lappend rows $yr}
    }
    foreach yr $rows {
        rect m3 [expr {-$n*$p}] [expr {$yr-0.25}] [expr {$n*$p}] [expr {$yr+0.25}]
        for {set i -$n} {$i <= $n} {incr i} {
            set x [expr {$i*$p}]
            rect m3 [expr {$x-1.0}] [expr {$yr-1.0}] [expr {$x+1.0}] [expr {$yr+1.0}]
            rect m4 [expr {$x-1.0}] [expr {$yr-1.0}] [expr {$x+1.0}] [expr {$yr+1.0}]
            rect via3 [expr {$x-0.16}] [expr {$yr-0.16}] [expr {$x+0.16}] [expr {$yr+0.16}]
        }
    }
    rect m3 -0.25 [lindex $rows end] 0.25 [expr {$yshield+0.2}]
    rect via2 -0.14 [expr {$yshield-0.14}] 0.14 [expr {$yshield+0.14}]
    set count [expr {2 * [llength $rows] * (2*$n + 1)}]

    # metal5: every third column and row, over a metal4 square
    set m [expr {int(floor(($xw - 1.5 - 2.5) / (3*$p)))}]
    foreach yr [lrange $rows 0 end] k [lsearch -all $rows *] {
        if {$k % 3 || $yr - 2.5 < $y1 + 1.5} continue
        for {set i -$m} {$i <= $m} {incr i} {
            set x [expr {3*$i*$p}]
            rect m5 [expr {$x-2.5}] [expr {$yr-2.5}] [expr {$x+2.5}] [expr {$yr+2.5}]
            rect via4 [expr {$x-0.59}] [expr {$yr-0.59}] [expr {$x+0.59}] [expr {$yr+0.59}]
            incr count
        }
    }
    return $count
}

proc pin {name layer x y idx} {
    box values [f [expr {$x-0.1}]] [f [expr {$y-0.1}]] [f [expr {$x+0.1}]] [f [expr {$y+0.1}]]
    label $name c $layer
    port make $idx
}

proc draw {} {
    global p q xe xr xp xv xo y out
    set fol {w 5 l 2 nf 2 guard 0 topc 1 botc 0}
    set fdum {w 5 l 2 nf 1 guard 0 topc 1 botc 0}
    set dup {w 1.5 l 8 nf 1 guard 0 topc 1 botc 0}
    set ddn {w 1.5 l 8 nf 1 guard 0 topc 0 botc 1}

    file mkdir $out
    cellname create revdtc_pre
    load revdtc_pre
    drc off

    # FOLLOWERS: units u 0..7 share VIN with their neighbours, source in the middle
    device DUMF_L [expr {-9*$p - 0.145}] 0 $fdum
    device DUMF_R [expr {8*$p - 0.145}] 0 $fdum
    foreach u {0 1 2 3 4 5 6 7} ab {A B B A B A A B} {
        set dev [expr {$ab eq "A" ? "XFP" : "XFN"}]
        device ${dev}_$u [expr {(2*$u - 8)*$p - 0.145}] 0 $fol
        set xs [expr {(2*$u - 7)*$p}]
        set near [expr {$u in {0 3 4 7}}]
        stub $xs 0.1 $y([expr {$near ? "t2" : "t3"}])
        rect m1 [expr {$xs-2.125}] 5.16 [expr {$xs+2.125}] 5.39   ;# both gates
        stub $xs 5.2 $y([expr {$near ? "g1" : "g2"}])
    }
    foreach i {-9 -8 -6 -4 -2 0 2 4 6 8 9} { stub [expr {$i*$p}] 0.1 $y(t1) }
    foreach s {-1 1} {                ;# dummy gate to its outer VIN strip
        vm1 [expr {$s*9*$p}] 4.9 5.39
        rect m1 [expr {$s*(9*$p + 0.115)}] 5.16 [expr {$s*(8.5*$p - 0.98)}] 5.39
    }

    # FOLLOWER TRACKS: near track left for A, right for B; far track the other way
    hm2 $y(t1) -$xp $xp                                   ;# VIN
    hm2 $y(t2) [expr {-$xe-0.2}] [expr {-$p+0.2}]         ;# VINP
    hm2 $y(t2) [expr {$p-0.2}] [expr {$xe+0.2}]           ;# VINN
    hm2 $y(t3) [expr {-5*$p-0.2}] [expr {-$p+0.2}]        ;# VINN
    hm2 $y(t3) [expr {$p-0.2}] [expr {5*$p+0.2}]          ;# VINP
    hm2 $y(g1) -$xp [expr {-$p+0.2}]                      ;# VREF
    hm2 $y(g1) [expr {$p-0.2}] $xp                        ;# VOUT
    hm2 $y(g2) [expr {-5*$p-0.2}] [expr {-$p+0.2}]        ;# VOUT
    hm2 $y(g2) [expr {$p-0.2}] [expr {5*$p+0.2}]          ;# VREF
    crossover $y(t2) $y(t3)
    crossover $y(g1) $y(g2)

    # DIODES: two fingers sharing VSS in each row, dummies on their own diffusion
    set dl [expr {-$q - 0.145}]
    set dd [expr {$dl - 0.3 - ($q + 0.29)}]
    set ta $y(dtop)                     ;# top row: diffusion bottom
    set bb [expr {$y(dbot) + 1.5}]      ;# bottom row: diffusion top
    device XDP_0 $dl $y(dtop) $ddn
    device XDN_0 -0.145 $y(dtop) $ddn
    device XDN_1 $dl $y(dbot) $dup
    device XDP_1 -0.145 $y(dbot) $dup
    foreach s {-1 1} n {L R} {
        set x [expr {$s < 0 ? $dd : -$dd - ($q + 0.29)}]
        device DUMD_T$n $x $y(dtop) $dup
        device DUMD_B$n $x $y(dbot) $ddn
        set x1 [expr {$x + 0.03}]
        set x2 [expr {$x + $q + 0.26}]
        rect m1 $x1 [expr {$ta+1.4}] $x2 $y(rtop)        ;# dummies to VSS
        rect m1 $x1 [expr {$y(dbot)+0.1}] $x2 $y(rbot)
    }
    vm1 0 [expr {$ta+1.4}] $y(rtop)                     ;# common sources
    vm1 0 [expr {$y(dbot)+0.1}] $y(rbot)
    foreach s {-1 1} {
        # top: gate and drain of the outer finger, out to the side route
        rect m1 [expr {$s*($xe+0.115)}] [expr {$ta-0.39}] [expr {$s*0.165}] [expr {$ta-0.16}]
        vm1 [expr {$s*$q}] [expr {$ta-0.39}] [expr {$ta+0.1}]
        vm1 [expr {$s*$xe}] [expr {$y(t2)-0.13}] [expr {$ta-0.16}]
        via [expr {$s*$xe}] $y(t2)
        # bottom: gate and drain, up to the far source track
        rect m1 [expr {$s*($q+0.115)}] [expr {$bb+0.16}] [expr {$s*0.165}] [expr {$bb+0.39}]
        vm1 [expr {$s*$q}] [expr {$bb-0.1}] [expr {$bb+0.39}]
        vm1 [expr {$s*3*$p}] [expr {$bb+0.16}] $y(t3)
    }

    # RING: p-tap, li and m1 all round
    box values 0 [f [expr {($y(rtop) + $y(rbot))/2.0}]] 0 [f [expr {($y(rtop) + $y(rbot))/2.0}]]
    sky130::guard_ring [expr {2*$xr}] [expr {$y(rtop) - $y(rbot)}] [dict merge $sky130::ruleset \
        {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1 \
         viagb 90 viagt 90 viagl 90 viagr 90}]
    property FIXED_BBOX {}
    foreach xs [list -$xr $xr] ys [list $y(rbot) $y(rtop)] {   ;# m1 closed at the corners
        rect m1 [expr {$xs-0.15}] $y(rbot) [expr {$xs+0.15}] $y(rtop)
        rect m1 -$xr [expr {$ys-0.15}] $xr [expr {$ys+0.15}]
    }

    # EDGE RAILS AND PINS
    # VSS over the ring's top side and VIN below the ring, both the cell's full width; VINP
    # and VINN up from the diodes' gate-drain straps to the upper edge, mirror images, with
    # a VSS shield between them
    rect m1 -$xp [expr {$y(rtop)-0.15}] $xp $y(top)
    rect m1 -$xp [expr {$y(vin)-0.4}] $xp [expr {$y(vin)+0.4}]
    foreach s {-1 1} {
        vm2 [expr {$s*$xv}] $y(vin) $y(t1)
        via [expr {$s*$xv}] $y(vin)
        set yd [expr {$y(dtop)-0.275}]
        via [expr {$s*$xo}] $yd
        vm2 [expr {$s*$xo}] [expr {$yd-0.13}] $y(top)
    }
    vm2 0 [expr {$y(dtop)-0.435}] $y(top)
    via 0 $y(rtop)

    # DUMMY FILL over the whole cell; the shield takes the tie below the pins
    set fillcount [fill $xp [expr {$y(vin)-0.4}] $y(top) [expr {$y(dtop)+0.3}] \
        [list [expr {$y(t3)-0.2}] [expr {$y(t2)+0.2}] [expr {$y(g1)-0.2}] [expr {$y(g2)+0.2}]]]

    # PORTS, in the schematic's order
    pin VIN m1 [expr {0.3-$xp}] $y(vin) 1
    pin VSS m1 [expr {0.3-$xp}] [expr {$y(top)-0.3}] 2
    pin VREF m2 [expr {0.2-$xp}] $y(g1) 3
    pin VOUT m2 [expr {$xp-0.2}] $y(g1) 4
    pin VINP m2 -$xo [expr {$y(top)-0.1}] 5
    pin VINN m2 $xo [expr {$y(top)-0.1}] 6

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
    gds write $out/revdtc_pre.gds
    set um [cif scale out]
    puts "revdtc_pre: [format %.2f [expr {[box width]*$um}]] x [format %.2f [expr {[box height]*$um}]] um, $fillcount fill squares, wrote $out/revdtc_pre.gds"
}

if {[catch draw err]} {
    puts stderr "layout/revdtc_pre.tcl: $err"
    exit 1
}
quit -noprompt
