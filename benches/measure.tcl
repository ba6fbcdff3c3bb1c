# Waveform measurements shared by every bench: windowed averages, worst windows,
# extremes, tone amplitudes, pulse widths and ringing over ngspice wrdata files.

namespace eval measure {}

# WAVEFORM FILES

# A wave is a dict: names (column names), t (time list) and one list per column.
# The file is written by ngspice with wr_singlescale and wr_vecnames set.
proc measure::read_wave {path} {
    if {![file readable $path]} {
        error "measure: no wave file $path"
    }
    set f [open $path r]
    set header [gets $f]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $f
        error "measure: $path has no 'time ...' header"
    }
    set ncol [llength $names]
    set columns [lrepeat $ncol {}]
    set last -Inf
    set row 1
    while {[gets $f line] >= 0} {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $ncol} {
            close $f
            error "measure: $path line $row has [llength $fields] fields, not $ncol"
        }
        foreach x $fields {
            if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
                close $f
                error "measure: $path line $row has a value that is no number: '$x'"
            }
        }
        set t [lindex $fields 0]
        if {$t < $last} {
            close $f
            error "measure: $path line $row goes back in time"
        }
        set last $t
        for {set c 0} {$c < $ncol} {incr c} {
            lset columns $c end+1 [lindex $fields $c]
        }
    }
    close $f
    if {[llength [lindex $columns 0]] < 2} {
        error "measure: $path holds fewer than two points"
    }
    set wave [dict create names $names t [lindex $columns 0]]
    for {set c 1} {$c < $ncol} {incr c} {
        dict set wave [lindex $names $c] [lindex $columns $c]
    }
    return $wave
}

proc measure::column {wave name} {
    if {![dict exists $wave $name] || $name in {names t}} {
        error "measure: no column '$name' (has [lrange [dict get $wave names] 1 end])"
    }
    return [dict get $wave $name]
}

# WINDOWS

# Index of the last sample at or before time x (binary search).
proc measure::index_before {t x} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} {set lo $mid} else {set hi $mid}
    }
    return $lo
}

proc measure::value_at {t v x} {
    set i [index_before $t $x]
    set j [expr {min($i + 1, [llength $t] - 1)}]
    set t0 [lindex $t $i]
    set t1 [lindex $t $j]
    if {$t1 == $t0} {return [lindex $v $j]}
    set a [expr {($x - $t0) / ($t1 - $t0)}]
    return [expr {[lindex $v $i] + $a * ([lindex $v $j] - [lindex $v $i])}]
}

proc measure::check_window {t t0 t1} {
    if {![string is double -strict $t0] || ![string is double -strict $t1]} {
        error "measure: window '$t0 $t1' is not two times"
    }
    if {$t1 <= $t0} {
        error "measure: window ends ($t1) before it starts ($t0)"
    }
    set first [lindex $t 0]
    set end [lindex $t end]
    set slack [expr {1e-9 * ($end - $first)}]
    if {$t0 < $first - $slack || $t1 > $end + $slack} {
        error "measure: window $t0 to $t1 lies outside the wave ($first to $end)"
    }
}

# Trapezoidal integral of v over [t0, t1], interpolating at both ends.
proc measure::integral {t v t0 t1} {
    check_window $t $t0 $t1
    set i0 [index_before $t $t0]
    set i1 [index_before $t $t1]
    set sum 0.0
    set tp $t0
    set vp [value_at $t $v $t0]
    for {set i [expr {$i0 + 1}]} {$i <= $i1} {incr i} {
        set ti [lindex $t $i]
        set vi [lindex $v $i]
        if {$ti <= $tp} {
            set vp $vi
            continue
        }
        set sum [expr {$sum + 0.5 * ($vi + $vp) * ($ti - $tp)}]
        set tp $ti
        set vp $vi
    }
    if {$t1 > $tp} {
        set ve [value_at $t $v $t1]
        set sum [expr {$sum + 0.5 * ($ve + $vp) * ($t1 - $tp)}]
    }
    return $sum
}

proc measure::average {t v t0 t1} {
    return [expr {[integral $t $v $t0 $t1] / ($t1 - $t0)}]
}

# Averages of consecutive windows of the given width that fit in [t0, t1].
proc measure::window_averages {t v t0 t1 width} {
    check_window $t $t0 $t1
    if {![string is double -strict $width] || $width <= 0} {
        error "measure: window width '$width' is not a positive time"
    }
    set count [expr {int(floor(($t1 - $t0) / $width * (1 + 1e-9)))}]
    if {$count < 1} {
        error "measure: no window of $width fits in $t0 to $t1"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$t0 + $k * $width}]
        lappend result [average $t $v $a [expr {$a + $width}]]
    }
    return $result
}

# Largest distance of a window average from ref; returns {distance index}.
proc measure::worst_window {t v t0 t1 width ref} {
    set worst -1.0
    set where -1
    set k 0
    foreach a [window_averages $t $v $t0 $t1 $width] {
        set d [expr {abs($a - $ref)}]
        if {$d > $worst} {
            set worst $d
            set where $k
        }
        incr k
    }
    return [list $worst $where]
}

# EXTREMES

proc measure::extreme {t v t0 t1 which} {
    check_window $t $t0 $t1
    set best [value_at $t $v $t0]
    set end [value_at $t $v $t1]
    set best [expr {$which eq "min" ? min($best, $end) : max($best, $end)}]
    set i0 [index_before $t $t0]
    set i1 [index_before $t $t1]
    for {set i $i0} {$i <= $i1} {incr i} {
        if {[lindex $t $i] < $t0} continue
        set x [lindex $v $i]
        set best [expr {$which eq "min" ? min($best, $x) : max($best, $x)}]
    }
    return $best
}

# TONES

# Amplitude of the component at frequency f over [t0, t1], which must hold
# a whole number of periods.
proc measure::tone {t v t0 t1 f} {
    check_window $t $t0 $t1
    set periods [expr {($t1 - $t0) * $f}]
    if {abs($periods - round($periods)) > 1e-6 * $periods || round($periods) < 1} {
        error "measure: $t0 to $t1 is not a whole number of periods of $f Hz"
    }
    set pi [expr {acos(-1)}]
    set c {}
    set s {}
    foreach ti $t vi $v {
        set w [expr {2 * $pi * $f * $ti}]
        lappend c [expr {$vi * cos($w)}]
        lappend s [expr {$vi * sin($w)}]
    }
    set re [expr {2 * [average $t $c $t0 $t1]}]
    set im [expr {2 * [average $t $s $t0 $t1]}]
    return [expr {hypot($re, $im)}]
}

# PULSES

# Width of an active-high pulse as its charge-equivalent time: the integral of
# v/vref over [t0, t1]. An active-low pulse integrates 1 - v/vref.
proc measure::pulse_width {t v vref t0 t1 active} {
    set ratio {}
    foreach x $v r $vref {
        if {$r <= 0} {
            error "measure: pulse reference is not positive"
        }
        lappend ratio [expr {$active eq "high" ? $x / $r : 1.0 - $x / $r}]
    }
    return [integral $t $ratio $t0 $t1]
}

# TABLES

# Where a tabulated y(x) first crosses zero, by linear interpolation between
# neighbouring points; x must rise. Errors when y never changes sign.
proc measure::zero_crossing {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "measure: a crossing needs two or more x, y pairs"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "measure: crossing table x does not rise"
        }
    }
    for {set i 0} {$i < [llength $xs]} {incr i} {
        set y [lindex $ys $i]
        if {$y == 0} {return [lindex $xs $i]}
        if {$i > 0} {
            set yp [lindex $ys [expr {$i - 1}]]
            if {($yp < 0) != ($y < 0)} {
                set xp [lindex $xs [expr {$i - 1}]]
                set x [lindex $xs $i]
                return [expr {$xp + ($x - $xp) * $yp / ($yp - $y)}]
            }
        }
    }
    error "measure: table never crosses zero"
}

# Largest y of a table and the x it belongs to, {x y}; the first on a tie.
proc measure::largest {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "measure: a largest value needs two or more x, y pairs"
    }
    set best {}
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "measure: '$x $y' is not a pair of numbers"
        }
        if {$best eq "" || $y > [lindex $best 1]} {
            set best [list $x $y]
        }
    }
    return $best
}

# CROSSING TIMES

# First time in [t0, t1] at which v crosses level in the given direction
# (rise or fall), interpolated between samples.
proc measure::crossing_time {t v level direction t0 t1} {
    check_window $t $t0 $t1
    if {$direction ni {rise fall}} {
        error "measure: crossing direction '$direction' is neither rise nor fall"
    }
    set i0 [index_before $t $t0]
    set i1 [expr {min([index_before $t $t1] + 1, [llength $t] - 1)}]
    for {set i [expr {$i0 + 1}]} {$i <= $i1} {incr i} {
        set va [lindex $v [expr {$i - 1}]]
        set vb [lindex $v $i]
        set hit [expr {$direction eq "rise" ? ($va < $level && $vb >= $level) : ($va > $level && $vb <= $level)}]
        if {!$hit} continue
        set ta [lindex $t [expr {$i - 1}]]
        set tb [lindex $t $i]
        set tx [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        if {$tx >= $t0 && $tx <= $t1} {return $tx}
    }
    error "measure: no $direction through $level between $t0 and $t1"
}

# RINGING

# Excursions of a step response in window averages over [t0, t1], from the
# final value (the average over [tf0, tf1]): the largest, and the largest of
# the other sign in the lobe that follows it, which ends where the response is
# back on the first side by more than the floor. The floor is the largest
# window away from its stretch's mean, in [tb0, tb1] before the step and in
# [tf0, tf1]. Returns {first second floor}; second is 0 when nothing crosses.
# The lobe is sought only up to 6 times the time of the first extreme: a
# second-order response has its second extreme within 5 times it wherever
# the ratio is above 5 %, and a later excursion is not its ringing.
proc measure::ringing {t v t0 t1 width tf0 tf1 tb0 tb1} {
    set final [average $t $v $tf0 $tf1]
    set before [average $t $v $tb0 $tb1]
    set floor [expr {max([lindex [worst_window $t $v $tf0 $tf1 $width $final] 0],
                         [lindex [worst_window $t $v $tb0 $tb1 $width $before] 0])}]
    set deviations {}
    foreach a [window_averages $t $v $t0 $t1 $width] {
        lappend deviations [expr {$a - $final}]
    }
    set first 0.0
    set where -1
    set k 0
    foreach d $deviations {
        if {abs($d) > $first} {
            set first [expr {abs($d)}]
            set where $k
        }
        incr k
    }
    if {$first <= $floor} {
        error "measure: no excursion above the floor of $floor between $t0 and $t1"
    }
    set sign [expr {[lindex $deviations $where] < 0 ? -1.0 : 1.0}]
    set second 0.0
    set crossed 0
    foreach d [lrange $deviations [expr {$where + 1}] [expr {6 * ($where + 1) - 1}]] {
        set past [expr {-$sign * $d}]
        if {$past > 0} {
            set crossed 1
        } elseif {$crossed && $past < -$floor} {
            break
        }
        if {$crossed} {
            set second [expr {max($second, $past)}]
        }
    }
    return [list $first $second $floor]
}

# Damping ratio of a second-order loop whose neighbouring extremes have the
# ratio r, from r = exp(-pi zeta / sqrt(1 - zeta^2)).
proc measure::damping {ratio} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "measure: ringing ratio '$ratio' is not a positive number"
    }
    set l [expr {log($ratio)}]
    return [expr {-$l / sqrt(acos(-1) ** 2 + $l * $l)}]
}

# Phase margin in degrees of T(s) = wn^2 / (s (s + 2 zeta wn)).
proc measure::phase_margin {zeta} {
    if {![string is double -strict $zeta]} {
        error "measure: damping '$zeta' is no number"
    }
    set z2 [expr {$zeta * $zeta}]
    set crossing [expr {sqrt(sqrt(1 + 4 * $z2 * $z2) - 2 * $z2)}]
    return [expr {atan2(2 * $zeta, $crossing) * 180 / acos(-1)}]
}

# SETTLING TIME

# Start of the first window from which every window average in [t0, t1] lies
# within tol of ref. Errors when even the last window is outside.
proc measure::settle_time {t v t0 t1 width ref tol} {
    set averages [window_averages $t $v $t0 $t1 $width]
    set since -1
    set k 0
    foreach a $averages {
        if {abs($a - $ref) > $tol} {
            set since -1
        } elseif {$since < 0} {
            set since $k
        }
        incr k
    }
    if {$since < 0} {
        error "measure: never settles within $tol of $ref between $t0 and $t1"
    }
    return [expr {$t0 + $since * $width}]
}
