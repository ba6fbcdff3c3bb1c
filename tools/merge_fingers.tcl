# Merges the parallel fingers of Magic's extraction into one multi-finger
# device each, and drops dummies whose four terminals are all one net.
#
#   tclsh tools/merge_fingers.tcl IN.spice OUT.spice
#
# Magic writes every drawn finger as its own instance, and ngspice evaluates
# each; the drawn core has 142 of them where its schematic has about 60, which
# doubles the time of every bench on the extracted core. With capacitance-only
# extraction the fingers of a device share their four nets exactly (no wire
# resistance lies between them), so n fingers of width w are one device of
# W = n w and nf = n, with the junction areas and perimeters summed per net.
# The kit's model draws a device's mismatch from its total W and L, so the
# merged device keeps the spread of its fingers' average.
#
# Fingers merge when they have the same model, gate, body, W and L and the
# same two source/drain nets in either order. A device with any other
# parameter, or one whose line cannot be read, is an error. Every other line
# (capacitors, the subcircuit lines, comments) is copied unchanged.

proc merge_fail {msg} {
    error "merge_fingers: $msg"
}

# A number as Magic writes it, in the netlist's own units: plain, or with a k
# for a thousand (a long dummy's perimeter comes as ps=1.343k). Any other
# suffix would be a unit the netlist does not use; empty when unread.
proc merge_number {text} {
    if {[string is double -strict $text]} {return $text}
    if {[regexp {^([-+0-9.eE]+)k$} $text -> mantissa] && [string is double -strict $mantissa]} {
        return [expr {$mantissa * 1e3}]
    }
    return ""
}

# Returns the merged text of a netlist.
proc merge_fingers {text} {
    set out {}
    set order {}
    array set group {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[string match +* $line]} {
            merge_fail "line $lineno: continuation lines are not read"
        }
    }
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set t [regexp -all -inline {\S+} $line]
        set model [lindex $t 5]
        if {![string match -nocase x* [lindex $t 0]] || ![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lappend out [list line $line]
            continue
        }
        lassign $t name d g s b
        array unset p
        foreach kv [lrange $t 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $kv -> k text] || [set v [merge_number $text]] eq ""} {
                merge_fail "line $lineno: unread parameter '$kv'"
            }
            if {$k ni {ad as pd ps w l}} {
                merge_fail "line $lineno: parameter '$k' is not one of ad as pd ps w l"
            }
            set p($k) $v
        }
        foreach k {ad as pd ps w l} {
            if {![info exists p($k)]} {
                merge_fail "line $lineno: $name has no $k"
            }
        }
        if {$d eq $g && $g eq $s && $s eq $b} {
            # a dummy with all terminals on one net carries nothing
            continue
        }
        set pair [lsort [list $d $s]]
        set key [list $model $g $b $p(w) $p(l) $pair]
        if {![info exists group($key)]} {
            # the first finger sets the names and the drain side
            set group($key) [dict create name $name d $d s $s g $g b $b model $model \
                w $p(w) l $p(l) n 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend out [list device $key]
        }
        set e $group($key)
        dict incr e n
        # areas and perimeters go to the net they touch, not to the side named
        if {$d eq [dict get $e d]} {
            set ad $p(ad); set pd $p(pd); set as $p(as); set ps $p(ps)
        } else {
            set ad $p(as); set pd $p(ps); set as $p(ad); set ps $p(pd)
        }
        foreach k {ad pd as ps} {
            dict set e $k [expr {[dict get $e $k] + [set $k]}]
        }
        set group($key) $e
    }
    set lines {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        set e $group($value)
        set n [dict get $e n]
        set fields [list [dict get $e name] [dict get $e d] [dict get $e g] [dict get $e s] \
            [dict get $e b] [dict get $e model]]
        foreach k {ad pd as ps} {
            lappend fields "$k=[format %.6g [expr {[dict get $e $k] / $n}]]"
        }
        lappend fields "w=[dict get $e w]" "l=[dict get $e l]"
        if {$n > 1} {
            lappend fields "m=$n" "mult=$n"
        }
        lappend lines [join $fields " "]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in outpath
    if {[catch {
        set f [open $in r]
        set text [read $f]
        close $f
        if {![regexp -line {^\.subckt } $text]} {
            merge_fail "$in holds no subcircuit"
        }
        set merged [merge_fingers $text]
        set f [open $outpath w]
        puts -nonewline $f "* generated by tools/merge_fingers.tcl from $in: parallel fingers merged, shorted dummies dropped\n"
        puts -nonewline $f $merged
        close $f
    } message]} {
        puts stderr $message
        exit 1
    }
    set count {}
    foreach path [list $in $outpath] {
        set f [open $path r]
        lappend count [llength [regexp -all -inline -line -nocase {^x\S* (?:\S+ ){4}sky130_fd_pr__[np]fet_} [read $f]]]
        close $f
    }
    puts "merge_fingers: $outpath, [lindex $count 0] transistors into [lindex $count 1]"
}
