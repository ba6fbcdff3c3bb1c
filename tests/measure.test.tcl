# Tests of the bench measurements: known answers, both orders where a worst is
# picked, and inputs that must fail.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests check.tcl]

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

# LARGEST OF A TABLE, BOTH ORDERS
near "largest first: value" [lindex [measure::largest {0 12.5 25 37.5} {9 2 4 1}] 1] 9 1e-12
near "largest first: place" [lindex [measure::largest {0 12.5 25 37.5} {9 2 4 1}] 0] 0 1e-12
near "largest last: value" [lindex [measure::largest {0 12.5 25 37.5} {1 2 4 9}] 1] 9 1e-12
near "largest last: place" [lindex [measure::largest {0 12.5 25 37.5} {1 2 4 9}] 0] 37.5 1e-12
near "largest of negatives" [lindex [measure::largest {0 1} {-3 -2}] 1] -2 1e-12
fails "largest of one pair" {measure::largest {0} {1}} "*two or more*"
fails "largest of unequal lists" {measure::largest {0 1 2} {1 2}} "*two or more*"
fails "largest of a garbled value" {measure::largest {0 1} {1 2O}} "*not a pair of numbers*"

# RINGING: 1 us windows; 3 us before the step within 0.1 mV, then from the
# final value 1.2 V a dip of 10 mV and 3 mV past it; the last 2 us wander by 0.2 mV
proc ringing_of {name} {
    global cases
    set w [measure::read_wave [file join $cases $name]]
    return [measure::ringing [dict get $w t] [dict get $w v(vout)] 3e-6 9e-6 1e-6 9e-6 11e-6 0 3e-6]
}
lassign [ringing_of ring_dip.txt] first second floor
near "ringing after a dip: first" [expr {1e3 * $first}] 10.0 1e-4
near "ringing after a dip: second" [expr {1e3 * $second}] 3.0 1e-4
near "ringing after a dip: floor" [expr {1e3 * $floor}] 0.2 1e-4
lassign [ringing_of ring_peak.txt] first second floor
near "ringing after a peak: first" [expr {1e3 * $first}] 10.0 1e-4
near "ringing after a peak: second, of the other sign" [expr {1e3 * $second}] 3.0 1e-4
lassign [ringing_of ring_none.txt] first second floor
near "no ringing: second" [expr {1e3 * $second}] 0.0 1e-4
lassign [ringing_of ring_lobes.txt] first second floor
near "ringing: the first lobe, not a later wander" [expr {1e3 * $second}] 3.0 1e-4
set w [measure::read_wave [file join $cases ring_late.txt]]
lassign [measure::ringing [dict get $w t] [dict get $w v(vout)] 3e-6 17e-6 1e-6 17e-6 19e-6 0 3e-6] first second floor
near "ringing: a late creep is no lobe" [expr {1e3 * $second}] 0.0 1e-4
lassign [measure::ringing [dict get $w t] [dict get $w v(vout)] 1e-6 17e-6 1e-6 17e-6 19e-6 0 1e-6] first second floor
near "ringing: the same creep within 6 times a later extreme" [expr {1e3 * $second}] 4.0 1e-4
lassign [ringing_of ring_wander.txt] first second floor
near "ringing: wander before the step sets the floor" [expr {1e3 * $floor}] 0.5 1e-4
fails "no excursion above the floor" {ringing_of ring_flat.txt} "*no excursion above the floor*"

# DAMPING AND PHASE MARGIN
near "damping of a 0.3 ratio" [measure::damping 0.3] 0.357857 1e-6
near "damping round trip at 0.42" [measure::damping [expr {exp(-acos(-1) * 0.42 / sqrt(1 - 0.42 ** 2))}]] 0.42 1e-9
near "margin at damping 0.42" [measure::phase_margin 0.42] 44.9593 1e-3
near "margin at damping 0.5" [measure::phase_margin 0.5] 51.8273 1e-3
near "margin at damping 0.707" [measure::phase_margin [expr {1 / sqrt(2)}]] 65.5302 1e-3
near "margin of a growing ring" [measure::phase_margin [measure::damping 2.0]] [expr {-[measure::phase_margin [measure::damping 0.5]]}] 1e-9
fails "damping of a zero ratio" {measure::damping 0} "*not a positive number*"
fails "damping of a garbled ratio" {measure::damping 0.3x} "*not a positive number*"
fails "margin of a garbled damping" {measure::phase_margin abc} "*no number*"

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
    set post::unmeasured {}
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

# worst over phases through a run log: 200 mV at 0 ns, 240 mV at 12.5 ns
set dir [run_folder phases step_phases_requests.txt step_phases.txt]
post::run $dir
near "undershoot at the first phase" [post::figure undershoot_at0ns_mv] 200.0 1e-6
near "undershoot at the second phase" [post::figure undershoot_at12p5ns_mv] 240.0 1e-6
near "worst undershoot over the phases" [post::figure undershoot_mv] 240.0 1e-6
near "phase of the worst undershoot" [post::figure undershoot_phase_ns] 12.5 1e-12
near "worst, larger one first" [post::evaluate $dir worst_of {12.5 undershoot_at12p5ns_mv 0 undershoot_at0ns_mv}] 240.0 1e-6
near "phase, larger one first" [post::evaluate $dir worst_at {12.5 undershoot_at12p5ns_mv 0 undershoot_at0ns_mv}] 12.5 1e-12
fails "worst of an odd list" {post::evaluate $dir worst_of {0 undershoot_at0ns_mv 12.5}} "*pairs*"
fails "worst of an unknown figure" {post::evaluate $dir worst_of {0 undershoot_at0ns_mv 12.5 nothing_mv}} "*used before*"

# signed and unsigned difference: VOUT 3 mV below VREF over 1 to 2 us
set dir [run_folder signed step_requests.txt {step.txt error_signed.txt}]
near "signed difference, low" [post::evaluate $dir diff_mv {error_signed.txt v(vout) v(vref) 1e-6 2e-6}] -3.0 1e-9
near "signed difference, reversed" [post::evaluate $dir diff_mv {error_signed.txt v(vref) v(vout) 1e-6 2e-6}] 3.0 1e-9
near "signed difference, high" [post::evaluate $dir diff_mv {error_signed.txt v(vout) v(vref) 0 1e-6}] 6.0 1e-9
near "unsigned difference, low" [post::evaluate $dir absdiff_mv {error_signed.txt v(vout) v(vref) 1e-6 2e-6}] 3.0 1e-9
near "difference in uA keeps its sign" [post::evaluate $dir diff_ua {error_signed.txt v(vout) v(vref) 1e-6 2e-6}] -3000.0 1e-6
near "difference in uA, reversed" [post::evaluate $dir diff_ua {error_signed.txt v(vref) v(vout) 1e-6 2e-6}] 3000.0 1e-6
fails "signed difference, missing column" {post::evaluate $dir diff_mv {error_signed.txt v(vout) v(vg) 1e-6 2e-6}} "*no column*"

# ringing through a run log: ratio 0.3, floor 0.2 mV
set dir [run_folder ringing step_requests.txt {step.txt ring_dip.txt ring_peak.txt}]
set args {3e-6 9e-6 1e-6 9e-6 11e-6 0 3e-6}
near "ring ratio after a dip" [post::evaluate $dir ring_ratio [list ring_dip.txt v(vout) {*}$args]] 0.3 1e-5
near "ring ratio after a peak" [post::evaluate $dir ring_ratio [list ring_peak.txt v(vout) {*}$args]] 0.3 1e-5
near "largest ratio the floor allows" [post::evaluate $dir ring_ratio_max [list ring_dip.txt v(vout) {*}$args]] 0.32 1e-5
near "dip in mV" [post::evaluate $dir ring_first_mv [list ring_dip.txt v(vout) {*}$args]] 10.0 1e-4
near "floor in mV" [post::evaluate $dir ring_floor_mv [list ring_dip.txt v(vout) {*}$args]] 0.2 1e-4
dict set post::figures ratio 0.3
near "damping figure" [post::evaluate $dir damping {ratio}] 0.357857 1e-6
fails "ring ratio, missing wave" {post::evaluate $dir ring_ratio [list ring_gone.txt v(vout) {*}$args]} "*no wave file*"

# no overshoot: ratio, damping and margin not measured, bounds from the floor
set dir [run_folder noring ring_none_requests.txt ring_none.txt]
post::run $dir
near "no overshoot: dip" [post::figure dip_mv] 10.0 1e-4
near "no overshoot: largest ratio" [post::figure ratio_max] 0.02 1e-5
near "no overshoot: damping bound" [post::figure damping_min] 0.779703 1e-5
near "no overshoot: margin bound" [post::figure pm_min_deg] 68.9978 1e-3
fails "no overshoot: no ratio" {post::figure overshoot_ratio} "*used before*"
fails "no overshoot: no margin" {post::figure pm_deg} "*used before*"

fails "empty run log" {post::run [run_folder empty no_requests.txt {}]} "*asks for no measurement*"
fails "unknown kind" {post::run [run_folder unknown unknown_request.txt step.txt]} "*unknown measurement*"
fails "figure used first" {post::evaluate $scratch difference {nothing fa 1}} "*used before*"
fails "wrong argument count" {post::evaluate $scratch dip_mv {step.txt v(vout) 0}} "*takes 5 arguments*"
fails "no run log" {post::run [file join $scratch nowhere]} "*no run.log*"
fails "wave outside the folder" {post::evaluate $scratch mean_v {../step.txt v(vout) 0 1e-6}} "*run folder*"

# MISMATCH RECORD
# A case folder holds values.txt and a CORNER_sample_N.txt a sample; they
# become the run's spec/values.csv and spec/error/CORNER_sample_N/post.log.
source [file join $root tools mc.tcl]

proc mc_run {name} {
    global cases scratch
    set dir [file join $scratch mc $name]
    file delete -force $dir
    file mkdir [file join $dir spec error]
    foreach path [glob -directory [file join $cases $name] *.txt] {
        set base [file rootname [file tail $path]]
        if {$base eq "values"} {
            file copy $path [file join $dir spec values.csv]
        } else {
            file mkdir [file join $dir spec error $base]
            file copy $path [file join $dir spec error $base post.log]
        }
    }
    return $dir
}

# tt: -3, +1, +2 (worst first, negative); ff_cold: -1, +2, +7.5 (worst last)
set run [mc::read_run [mc_run mc]]
lassign [mc::statistics [dict get $run tt]] n mean sigma worst where
near "mismatch tt: count" $n 3 0
near "mismatch tt: mean" $mean 0.0 1e-12
near "mismatch tt: sigma" $sigma [expr {sqrt(7.0)}] 1e-12
near "mismatch tt: worst keeps its sign" $worst -3.0 1e-12
near "mismatch tt: worst sample" $where 1 0
lassign [mc::statistics [dict get $run ff_cold]] n mean sigma worst where
near "mismatch ff_cold: mean" $mean [expr {8.5 / 3}] 1e-12
near "mismatch ff_cold: sigma" $sigma [expr {sqrt(((-1 - 8.5 / 3) ** 2 + (2 - 8.5 / 3) ** 2 + (7.5 - 8.5 / 3) ** 2) / 2)}] 1e-12
near "mismatch ff_cold: worst" $worst 7.5 1e-12
near "mismatch ff_cold: worst sample" $where 3 0
near "mismatch: a reversed order keeps the worst" [lindex [mc::statistics {{3 7.5} {2 2} {1 -1}}] 3] 7.5 1e-12
near "mismatch: table row" [string first "| tt | 3 | +0.00 | 2.65 | -3.00 | 1 |" [mc::table $run]] 0 1e9
fails "mismatch: one sample has no sigma" {mc::statistics {{1 2.0}}} "*two or more*"
fails "mismatch: garbled signed figure" {mc::read_run [mc_run mc_garbled]} "*no number*"
fails "mismatch: a sample without its log" {mc::read_run [mc_run mc_missing]} "*no file*"
fails "mismatch: sign and magnitude disagree" {mc::read_run [mc_run mc_sign]} "*disagrees*"
fails "mismatch: no run" {mc::read_run [file join $scratch mc nowhere]} "*no file*"
fails "mismatch: no error rows" {mc::read_run [mc_run mc] load_reg} "*no row*"

# a run with --at: ss_cold vref=1.0 gives -1.5, +4, +0.5, listed in both orders
foreach name {mc_at mc_at_reversed} {
    if {[catch {mc::read_run [mc_run $name]} run]} {
        same "$name: read" $run "a run"
        continue
    }
    same "$name: the corner keeps its set point" [dict keys $run] {{ss_cold vref=1.0}}
    lassign [mc::statistics [dict get $run {ss_cold vref=1.0}]] n mean sigma worst where
    near "$name: count" $n 3 0
    near "$name: mean" $mean 1.0 1e-12
    near "$name: sigma" $sigma [expr {sqrt(7.75)}] 1e-12
    near "$name: worst" $worst 4.0 1e-12
    near "$name: worst sample" $where 2 0
    near "$name: table row" [string first "| ss_cold vref=1.0 | 3 | +1.00 | 2.78 | +4.00 | 2 |" [mc::table $run]] 0 1e9
}
fails "mismatch --at: garbled place" {mc::read_run [mc_run mc_at_garbled]} "*names no corner and sample*"
fails "mismatch --at: log under the bare corner" {mc::read_run [mc_run mc_at_folder]} "*no file*ss_cold_vref_1.0_sample_1*"

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
