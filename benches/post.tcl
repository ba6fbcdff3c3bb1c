# Runs the measurements that a deck asks for in its log and prints each figure
# as "name = number". A deck asks with lines of the form
#   measure: FIGURE KIND ARGS...
# where ARGS name a wave file of the run folder, its columns and window times
# in seconds; KINDs below. Any unreadable request or wave fails the run.

source [file join [file dirname [info script]] measure.tcl]

namespace eval post {
    variable waves {}
    variable figures {}
    variable unmeasured {}
}

proc post::wave {dir name} {
    variable waves
    if {![dict exists $waves $name]} {
        if {[file tail $name] ne $name} {
            error "post: wave file '$name' must lie in the run folder"
        }
        dict set waves $name [measure::read_wave [file join $dir $name]]
    }
    return [dict get $waves $name]
}

proc post::figure {name} {
    variable figures
    if {![dict exists $figures $name]} {
        error "post: figure '$name' is used before it is measured"
    }
    return [dict get $figures $name]
}

# A figure that a run cannot give, such as a damping with no overshoot, is
# printed as a plain statement and stays unmeasured; a figure made from it is
# unmeasured too, and a row that needs it finds no figure and fails.
proc post::measured {name} {
    variable unmeasured
    if {[dict exists $unmeasured $name]} {return 0}
    figure $name
    return 1
}

proc post::unmeasured {name} {
    variable unmeasured
    return [list unmeasured [dict get $unmeasured $name]]
}

proc post::args_count {kind args_given want} {
    if {[llength $args_given] != $want} {
        error "post: '$kind' takes $want arguments, got [llength $args_given]: $args_given"
    }
}

# Average of column a less that of column b over [t0, t1].
proc post::mean_difference {dir file a b t0 t1} {
    set w [wave $dir $file]
    set t [dict get $w t]
    return [expr {[measure::average $t [measure::column $w $a] $t0 $t1]
                  - [measure::average $t [measure::column $w $b] $t0 $t1]}]
}

# x, figure pairs as two lists: the x values and the figures' values.
proc post::figure_table {kind argv} {
    if {[llength $argv] < 4 || [llength $argv] % 2} {error "post: '$kind' takes x, figure pairs"}
    set xs {}
    set ys {}
    foreach {x name} $argv {
        lappend xs $x
        lappend ys [figure $name]
    }
    return [list $xs $ys]
}

# One request; returns the figure's value.
proc post::evaluate {dir kind argv} {
    switch -- $kind {
        absdiff_mv {
            args_count $kind $argv 5
            return [expr {1e3 * abs([mean_difference $dir {*}$argv])}]
        }
        diff_mv {
            args_count $kind $argv 5
            return [expr {1e3 * [mean_difference $dir {*}$argv]}]
        }
        change_mv {
            args_count $kind $argv 6
            lassign $argv file a t0 t1 t2 t3
            set w [wave $dir $file]
            set t [dict get $w t]
            set v [measure::column $w $a]
            return [expr {1e3 * abs([measure::average $t $v $t2 $t3] - [measure::average $t $v $t0 $t1])}]
        }
        dip_mv - peak_mv {
            args_count $kind $argv 5
            lassign $argv file a t0 t1 t2
            set w [wave $dir $file]
            set t [dict get $w t]
            set v [measure::column $w $a]
            set before [measure::average $t $v $t0 $t1]
            if {$kind eq "dip_mv"} {
                set d [expr {$before - [measure::extreme $t $v $t1 $t2 min]}]
            } else {
                set d [expr {[measure::extreme $t $v $t1 $t2 max] - $before}]
            }
            return [expr {1e3 * max(0.0, $d)}]
        }
        settle_mv {
            args_count $kind $argv 7
            lassign $argv file a t0 t1 width tf0 tf1
            set w [wave $dir $file]
            set t [dict get $w t]
            set v [measure::column $w $a]
            set final [measure::average $t $v $tf0 $tf1]
            return [expr {1e3 * [lindex [measure::worst_window $t $v $t0 $t1 $width $final] 0]}]
        }
        track_mv {
            args_count $kind $argv 6
            lassign $argv file a b t0 t1 width
            set w [wave $dir $file]
            set t [dict get $w t]
            set d {}
            foreach x [measure::column $w $a] y [measure::column $w $b] {
                lappend d [expr {$x - $y}]
            }
            return [expr {1e3 * [lindex [measure::worst_window $t $d $t0 $t1 $width 0.0] 0]}]
        }
        settle_time_us {
            args_count $kind $argv 7
            lassign $argv file a b t0 t1 width tol_mv
            set w [wave $dir $file]
            set t [dict get $w t]
            set d {}
            foreach x [measure::column $w $a] y [measure::column $w $b] {
                lappend d [expr {$x - $y}]
            }
            return [expr {1e6 * [measure::settle_time $t $d $t0 $t1 $width 0.0 [expr {1e-3 * $tol_mv}]]}]
        }
        diff_ua {
            args_count $kind $argv 5
            return [expr {1e6 * [mean_difference $dir {*}$argv]}]
        }
        mean_v {
            args_count $kind $argv 4
            lassign $argv file a t0 t1
            set w [wave $dir $file]
            return [measure::average [dict get $w t] [measure::column $w $a] $t0 $t1]
        }
        excursion_mv {
            args_count $kind $argv 4
            lassign $argv file a t0 t1
            set w [wave $dir $file]
            set t [dict get $w t]
            set v [measure::column $w $a]
            set m [measure::average $t $v $t0 $t1]
            set hi [expr {[measure::extreme $t $v $t0 $t1 max] - $m}]
            set lo [expr {$m - [measure::extreme $t $v $t0 $t1 min]}]
            return [expr {1e3 * max($hi, $lo)}]
        }
        ratio_db {
            args_count $kind $argv 6
            lassign $argv file a b t0 t1 f
            set w [wave $dir $file]
            set t [dict get $w t]
            set num [measure::tone $t [measure::column $w $a] $t0 $t1 $f]
            set den [measure::tone $t [measure::column $w $b] $t0 $t1 $f]
            if {$den <= 0} {error "post: no tone at $f Hz in $b"}
            return [expr {20 * log10($num / $den)}]
        }
        width_ns {
            args_count $kind $argv 6
            lassign $argv file sig ref t0 t1 active
            if {$active ni {high low}} {error "post: pulse polarity '$active' is neither high nor low"}
            set w [wave $dir $file]
            return [expr {1e9 * [measure::pulse_width [dict get $w t] [measure::column $w $sig] [measure::column $w $ref] $t0 $t1 $active]}]
        }
        delay_ns {
            args_count $kind $argv 9
            lassign $argv file trig trig_level trig_dir targ targ_level targ_dir t0 t1
            set w [wave $dir $file]
            set t [dict get $w t]
            set start [measure::crossing_time $t [measure::column $w $trig] $trig_level $trig_dir $t0 $t1]
            set stop [measure::crossing_time $t [measure::column $w $targ] $targ_level $targ_dir $start $t1]
            return [expr {1e9 * ($stop - $start)}]
        }
        difference {
            args_count $kind $argv 3
            lassign $argv fa fb divisor
            if {![string is double -strict $divisor] || $divisor == 0} {error "post: divisor '$divisor' is no number"}
            return [expr {([figure $fa] - [figure $fb]) / double($divisor)}]
        }
        crossing {
            lassign [figure_table $kind $argv] xs ys
            return [measure::zero_crossing $xs $ys]
        }
        worst_of - worst_at {
            lassign [figure_table $kind $argv] xs ys
            lassign [measure::largest $xs $ys] x y
            return [expr {$kind eq "worst_at" ? $x : $y}]
        }
        ring_first_mv - ring_second_mv - ring_floor_mv - ring_ratio - ring_ratio_max {
            args_count $kind $argv 9
            lassign $argv file a t0 t1 width tf0 tf1 tb0 tb1
            set w [wave $dir $file]
            lassign [measure::ringing [dict get $w t] [measure::column $w $a] $t0 $t1 $width $tf0 $tf1 $tb0 $tb1] first second floor
            switch -- $kind {
                ring_first_mv {return [expr {1e3 * $first}]}
                ring_second_mv {return [expr {1e3 * $second}]}
                ring_floor_mv {return [expr {1e3 * $floor}]}
                ring_ratio {
                    if {$second <= $floor} {
                        return [list unmeasured [format "no overshoot above the floor of %.3g mV" [expr {1e3 * $floor}]]]
                    }
                    return [expr {$second / $first}]
                }
                ring_ratio_max {return [expr {($second + $floor) / $first}]}
            }
        }
        damping {
            args_count $kind $argv 1
            set name [lindex $argv 0]
            if {![measured $name]} {return [unmeasured $name]}
            return [measure::damping [figure $name]]
        }
        phase_margin_deg {
            args_count $kind $argv 1
            set name [lindex $argv 0]
            if {![measured $name]} {return [unmeasured $name]}
            return [measure::phase_margin [figure $name]]
        }
        magnitude {
            args_count $kind $argv 1
            return [expr {abs([figure [lindex $argv 0]])}]
        }
        default {
            error "post: unknown measurement '$kind'"
        }
    }
}

proc post::run {dir} {
    variable figures
    variable unmeasured
    set log [file join $dir run.log]
    if {![file readable $log]} {error "post: no run.log in $dir"}
    set f [open $log r]
    set lines [split [read $f] \n]
    close $f
    set count 0
    foreach line $lines {
        if {![regexp {^measure:\s+(.*)$} $line -> request]} continue
        set words [regexp -all -inline {\S+} $request]
        if {[llength $words] < 2} {error "post: request '$line' names no figure and kind"}
        set argv [lassign $words name kind]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {error "post: bad figure name '$name'"}
        if {[dict exists $figures $name] || [dict exists $unmeasured $name]} {error "post: figure '$name' is requested twice"}
        set value [evaluate $dir $kind $argv]
        if {[lindex $value 0] eq "unmeasured"} {
            dict set unmeasured $name [lindex $value 1]
            puts "$name: not measured, [lindex $value 1]"
        } else {
            dict set figures $name $value
            puts [format "%s = %.6g" $name $value]
        }
        incr count
    }
    if {$count == 0} {error "post: run.log asks for no measurement"}
    return $count
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/post.tcl ?RUN_FOLDER?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        puts stderr "post: no run folder (SIGNOFF_DIR is unset)"
        exit 2
    }
    if {[catch {post::run $dir} message]} {
        puts stderr $message
        exit 1
    }
}
