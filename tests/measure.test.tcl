# Tests of the bench measurements: known answers, both orders where a worst is
# picked, and inputs that must fail.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0

proc near {name got want tol} {
    global passed failed
    if {[string is double -strict $got] && abs($got - $want) <= $tol} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: got $got, want $want (within $tol)"
    }
}

proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: expected an error like '$pattern', got '$message'"
    }
}

# Writes a wave file sampled from a Tcl expression of t.
proc write_wave {path names n tend expressions} {
    set f [open $path w]
    puts $f " [join $names {  }]"
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$tend * $i / double($n)}]
        set row [list [format %.10e $t]]
        foreach e $expressions {
            lappend row [format %.10e [expr $e]]
        }
        puts $f " [join $row {  }]"
    }
    close $f
}

# AVERAGES

set t {0.0 1.0}
set v {0.0 1.0}
near "ramp average, whole" [measure::average $t $v 0 1] 0.5 1e-12
near "ramp average, inner window" [measure::average $t $v 0.25 0.75] 0.5 1e-12
near "ramp average, late window" [measure::average $t $v 0.5 1.0] 0.75 1e-12
near "ramp integral" [measure::integral $t $v 0 1] 0.5 1e-12

# square wave, 25 % high: a factor of 2 or an inverted level shows
set t {0 0.25e-6 0.25e-6 1e-6}
set v {1.0 1.0 0.0 0.0}
near "square average" [measure::average $t $v 0 1e-6] 0.25 1e-9

fails "window outside the wave" {measure::average {0 1} {0 1} 0.5 2} "*outside the wave*"
fails "window reversed" {measure::average {0 1} {0 1} 0.8 0.2} "*ends*before it starts*"
fails "window not a time" {measure::average {0 1} {0 1} a 0.2} "*not two times*"

# WORST WINDOW, BOTH ORDERS
# four 1 us windows at 1.2 V, one at +3 mV and one at -5 mV
set t {}
set early {}
set late {}
set levels_early {1.203 1.2 1.2 1.195}
set levels_late {1.195 1.2 1.2 1.203}
for {set k 0} {$k < 4} {incr k} {
    foreach dt {0.0 0.999999e-6} {
        lappend t [expr {$k * 1e-6 + $dt}]
        lappend early [lindex $levels_early $k]
        lappend late [lindex $levels_late $k]
    }
}
lassign [measure::worst_window $t $early 0 3.999999e-6 0.999999e-6 1.2] d where
near "worst window, large one last: size" [expr {$d * 1e3}] 5.0 1e-3
near "worst window, large one last: place" $where 3 0
lassign [measure::worst_window $t $late 0 3.999999e-6 0.999999e-6 1.2] d where
near "worst window, large one first: size" [expr {$d * 1e3}] 5.0 1e-3
near "worst window, large one first: place" $where 0 0
fails "no window fits" {measure::window_averages {0 1} {0 1} 0 0.5 0.6} "*no window*fits*"

# SETTLING TIME: windows at +20, +5, -15, +3, +1 mV from 1.2 V, 1 us each
set t {}
set v {}
foreach level {1.220 1.205 1.185 1.203 1.201} k {0 1 2 3 4} {
    lappend t [expr {$k * 1e-6}] [expr {($k + 1) * 1e-6 - 1e-12}]
    lappend v $level $level
}
lappend t 5e-6
lappend v 1.201
near "settles after a late excursion" [expr {1e6 * [measure::settle_time $t $v 0 5e-6 1e-6 1.2 0.012]}] 3.0 1e-6
near "settles at once with a wide band" [expr {1e6 * [measure::settle_time $t $v 0 5e-6 1e-6 1.2 0.025]}] 0.0 1e-6
near "a band of 4 mV keeps only the last window" [expr {1e6 * [measure::settle_time $t $v 0 5e-6 1e-6 1.2 0.004]}] 3.0 1e-6
set early {}
foreach level {1.230 1.201 1.203 1.199 1.200 1.200} {
    lappend early $level $level
}
set early [lrange $early 0 [expr {[llength $t] - 1}]]
near "settles after an early excursion" [expr {1e6 * [measure::settle_time $t $early 0 5e-6 1e-6 1.2 0.012]}] 1.0 1e-6
fails "never settles" {measure::settle_time $t $v 0 5e-6 1e-6 1.25 0.012} "*never settles*"

# EXTREMES, BOTH ORDERS
set t {0 1 2 3 4}
near "min, deep one first" [measure::extreme $t {1.0 0.7 0.9 0.8 1.0} 0 4 min] 0.7 1e-12
near "min, deep one last" [measure::extreme $t {1.0 0.8 0.9 0.7 1.0} 0 4 min] 0.7 1e-12
near "max, high one first" [measure::extreme $t {1.0 1.4 1.1 1.2 1.0} 0 4 max] 1.4 1e-12
near "max, high one last" [measure::extreme $t {1.0 1.2 1.1 1.4 1.0} 0 4 max] 1.4 1e-12
near "min inside a window" [measure::extreme $t {1.0 0.7 0.9 0.8 1.0} 1.5 4 min] 0.8 1e-12

# TONES
set wave [file join $scratch tone.txt]
write_wave $wave {time v(a) v(b)} 3000 30e-6 {
    {1.2 + 0.01 * sin(2 * acos(-1) * 100e3 * $t)}
    {1.8 + 0.02 * cos(2 * acos(-1) * 100e3 * $t + 0.3)}
}
set w [measure::read_wave $wave]
near "tone amplitude" [measure::tone [dict get $w t] [dict get $w v(a)] 0 30e-6 100e3] 0.01 1e-6
near "tone amplitude, other phase" [measure::tone [dict get $w t] [dict get $w v(b)] 0 30e-6 100e3] 0.02 1e-6
near "tone ratio in dB" [post::evaluate $scratch ratio_db [list tone.txt v(b) v(a) 0 30e-6 100e3]] [expr {20 * log10(2)}] 1e-3
fails "tone over a part period" {measure::tone [dict get $w t] [dict get $w v(a)] 0 25e-6 100e3} "*whole number of periods*"

# PULSES: a 10 ns pulse in 100 ns with 0.1 ns edges
set t {0 20e-9 20.1e-9 30e-9 30.1e-9 100e-9}
set up {0 0 1.8 1.8 0 0}
set dnb {1.8 1.8 0 0 1.8 1.8}
set rail {1.8 1.8 1.8 1.8 1.8 1.8}
near "active-high width" [expr {1e9 * [measure::pulse_width $t $up $rail 0 100e-9 high]}] 10.0 0.2
near "active-low width" [expr {1e9 * [measure::pulse_width $t $dnb $rail 0 100e-9 low]}] 10.0 0.2
near "active-low width read as high" [expr {1e9 * [measure::pulse_width $t $dnb $rail 0 100e-9 high]}] 90.0 0.2

# CROSSING TIMES: clock rises at 10 ns, the pulse starts at 20 ns and ends at 30 ns
set clk {0 0 1.8 1.8 1.8 1.8}
set t2 {0 9.95e-9 10.05e-9 50e-9 60e-9 100e-9}
near "rise time of a ramp" [expr {1e9 * [measure::crossing_time $t2 $clk 0.9 rise 0 100e-9]}] 10.0 1e-9
near "rising pulse edge" [expr {1e9 * [measure::crossing_time $t $up 0.9 rise 0 100e-9]}] 20.05 1e-6
near "falling pulse edge" [expr {1e9 * [measure::crossing_time $t $up 0.9 fall 0 100e-9]}] 30.05 1e-6
near "falling edge of the low-active pulse" [expr {1e9 * [measure::crossing_time $t $dnb 0.9 fall 0 100e-9]}] 20.05 1e-6
fails "no edge in the window" {measure::crossing_time $t $up 0.9 rise 25e-9 100e-9} "*no rise*"
fails "bad direction" {measure::crossing_time $t $up 0.9 up 0 100e-9} "*neither rise nor fall*"

# CROSSINGS
near "crossing of a falling line" [measure::zero_crossing {-2 -1 0 1 2} {1.7 0.7 -0.3 -1.3 -2.3}] -0.3 1e-12
near "crossing of a rising line" [measure::zero_crossing {-2 -1 0 1 2} {-2.3 -1.3 -0.3 0.7 1.7}] 0.3 1e-12
fails "no crossing" {measure::zero_crossing {-1 1} {0.5 0.7}} "*never crosses*"
fails "x not rising" {measure::zero_crossing {1 -1} {0.5 -0.7}} "*does not rise*"

# WAVE FILES THAT MUST FAIL
fails "missing wave" {measure::read_wave [file join $cases no_such_wave.txt]} "*no wave file*"
fails "garbled value" {measure::read_wave [file join $cases garbled.txt]} "*no number*"
fails "short row" {measure::read_wave [file join $cases short_row.txt]} "*fields*"
fails "time goes back" {measure::read_wave [file join $cases backwards.txt]} "*back in time*"
fails "no header" {measure::read_wave [file join $cases no_header.txt]} "*header*"
fails "nan value" {measure::read_wave [file join $cases nan.txt]} "*no number*"
fails "missing column" {
    measure::column [measure::read_wave [file join $cases step.txt]] v(vref)
} "*no column*"

# REQUESTS FROM A RUN LOG
proc run_folder {name log waves} {
    global cases scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    file copy -force [file join $cases $log] [file join $dir run.log]
    foreach w $waves {
        file copy -force [file join $cases $w] [file join $dir $w]
    }
    set post::waves {}
    set post::figures {}
    return $dir
}

set dir [run_folder step step_requests.txt step.txt]
post::run $dir
near "undershoot of the step case" [post::figure undershoot_mv] 200.0 1e-6
near "overshoot of the step case" [post::figure overshoot_mv] 160.0 1e-6
near "settling of the step case" [post::figure settle_up_mv] 92.5 1e-6

# change and difference in both orders
near "change, rising" [post::evaluate $dir change_mv {step.txt v(vout) 0 2e-6 3e-6 4e-6}] 10.0 1e-6
near "change, falling" [post::evaluate $dir change_mv {step.txt v(vout) 3e-6 4e-6 0 2e-6}] 10.0 1e-6
near "current difference keeps its sign" [post::evaluate $dir diff_ua {step.txt v(vout) v(vout) 0 2e-6}] 0.0 1e-9
dict set post::figures fa 3.0
dict set post::figures fb 1.0
near "difference a - b" [post::evaluate $dir difference {fa fb 2}] 1.0 1e-12
near "difference b - a" [post::evaluate $dir difference {fb fa 2}] -1.0 1e-12
dict set post::figures dm 0.4
dict set post::figures dp -0.2
near "crossing of figures" [post::evaluate $dir crossing {-1 dm 1 dp}] [expr {1.0 / 3}] 1e-12

fails "empty run log" {post::run [run_folder empty no_requests.txt {}]} "*asks for no measurement*"
fails "unknown kind" {post::run [run_folder unknown unknown_request.txt step.txt]} "*unknown measurement*"
fails "figure used first" {post::evaluate $scratch difference {nothing fa 1}} "*used before*"
fails "wrong argument count" {post::evaluate $scratch dip_mv {step.txt v(vout) 0}} "*takes 5 arguments*"
fails "no run log" {post::run [file join $scratch nowhere]} "*no run.log*"
fails "wave outside the folder" {post::evaluate $scratch mean_v {../step.txt v(vout) 0 1e-6}} "*run folder*"

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
