# Tests of the datasheet plots' readers and figures: known answers, both
# orders where a worst is picked, inputs that must fail, and one drawing of
# each plot from the inputs in tests/cases/plots. Run from the project's root.

set root [pwd]
if {![file exists [file join $root tools datasheet_plots.tcl]]} {
    puts stderr "datasheet_plots test: run from the project's root"
    exit 2
}
source [file join $root tools datasheet_plots.tcl]

set cases [file join $root tests cases plots]
set scratch [file join $root build tests datasheet_plots]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests check.tcl]

# A signoff sim folder of one bench: spec/BENCH/CORNER/{post.log, WAVE,
# cells.spice} from case files; files is a list of corner, post.log case, wave
# case ("" for none), and the cells list is that of the extracted core.
proc bench_run {name bench wave files} {
    global cases scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    foreach {corner log wavecase} $files {
        set d [file join $dir spec $bench $corner]
        file mkdir $d
        file copy [file join $cases $log] [file join $d post.log]
        file copy [file join $cases cells_extracted.txt] [file join $d cells.spice]
        if {$wavecase ne ""} {file copy [file join $cases $wavecase] [file join $d $wave]}
    }
    return $dir
}

# STEP

near "edges: phase 0 is the last segment" [lindex [dsplot::step_edges 0] 0] 113.71e-6 1e-15
near "edges: phase 0, down edge 8 us later" [lindex [dsplot::step_edges 0] 1] 121.71e-6 1e-15
near "edges: phase 87.5 is the first segment" [lindex [dsplot::step_edges 87.5] 0] 1.0975e-6 1e-15
near "edges: phase 12.5 is the sixth segment" [lindex [dsplot::step_edges 12.5] 0] 81.5225e-6 1e-15
near "edges: phase 25 is the seventh segment" [lindex [dsplot::step_edges 25] 0] 97.635e-6 1e-15
fails "edges: a phase off the grid" {dsplot::step_edges 10} "*none of*"
fails "edges: a phase past the last" {dsplot::step_edges 100} "*none of*"
fails "edges: garbled phase" {dsplot::step_edges 0.0.1} "*no number*"

same "worst corner, worst first" [dsplot::worst_corner {ff_hot {249 0} tt {208 12.5}}] {ff_hot 249 0}
same "worst corner, worst last" [dsplot::worst_corner {ff_hot {200 0} tt {208 12.5}}] {tt 208 12.5}
set steprun [bench_run step step step.txt {ff_hot step_ff_hot_post.txt step_ff_hot_wave.txt tt step_tt_post.txt ""}]
same "worst corner of a run" [dsplot::worst_corner [dsplot::step_corners $steprun]] {ff_hot 249 0}
fails "no step run" {dsplot::step_corners [file join $scratch nowhere]} "*no step run*"

set wave [measure::read_wave [file join $cases step_ff_hot_wave.txt]]
set rows [dsplot::window_rows $wave v(vout) 113.21e-6 117.71e-6 113.71e-6]
same "window: first row, time from the edge" [lindex $rows 0] "-0.500000 1200.0000"
same "window: the dip, in us and mV" [lindex $rows 3] "0.190000 951.0000"
near "window: rows in the window" [llength $rows] 5 0
fails "window: no such column" {dsplot::window_rows $wave v(vg) 113.21e-6 117.71e-6 0} "*no column*"

# LOAD CURVE

set loadrun [bench_run loadcurve loadcurve "" {tt loadcurve_post.txt ""}]
lassign [dsplot::load_curve $loadrun] xs ys flats reg
same "load curve: loads" $xs {0.1 0.3 1 3 10 20}
same "load curve: errors in load order" $ys {0.4 0.3 0.1 -0.2 -0.9 -1.6}
same "load curve: flatness" $flats {0.1 0.1 0.1 0.1 0.1 0.1}
near "load curve: regulation" $reg -2 0
fails "load curve: garbled figure" {dsplot::load_curve [bench_run lc_garbled loadcurve "" {tt loadcurve_garbled_post.txt ""}]} "*no number*"
fails "load curve: missing figure" {dsplot::load_curve [bench_run lc_missing loadcurve "" {tt loadcurve_missing_post.txt ""}]} "*0 times*"
fails "load curve: no tt run" {dsplot::load_curve $loadrun ss_hot} "*no file*"

# HISTOGRAM

set h [dsplot::histogram {-0.1 0.0 0.2 0.6 -2.4} 0.5]
near "histogram: bin below zero" [dict get $h -0.5] 1 0
near "histogram: bin from zero" [dict get $h 0] 2 0
near "histogram: bin from 0.5" [dict get $h 0.5] 1 0
near "histogram: bin from -2.5" [dict get $h -2.5] 1 0
near "histogram: bins" [dict size $h] 4 0
near "histogram: twice the width" [dict get [dsplot::histogram {-0.1 0.0 0.2 0.6 -2.4} 1] 0] 3 0
fails "histogram: garbled value" {dsplot::histogram {1 x} 0.5} "*no number*"
fails "histogram: no width" {dsplot::histogram {1 2} 0} "*not positive*"

# NETLISTS

same "netlist: schematics" [dsplot::netlist [file join $cases cells_schematic.txt]] "the schematics"
same "netlist: extracted core" [dsplot::netlist [file join $cases cells_extracted.txt]] \
    "extracted revdtc_pre, revdtc_vdtc, schematics otherwise"
fails "netlist: not a cells list" {dsplot::netlist [file join $cases loadcurve_post.txt]} "*no cells list*"
fails "netlist: missing" {dsplot::netlist [file join $scratch nowhere.spice]} "*no file*"

# LOOP GAIN

set l [dsplot::read_loop [file join $cases loop_ok loopgain_0p1ma.csv]]
near "loop: points" [llength [dict get $l f]] 5 0
lassign [dsplot::crossover $l] fc pc
near "loop: integrator crosses 0 dB at 400 kHz" $fc 400e3 0.01
near "loop: its phase" $pc -90 1e-9
set l20 [dsplot::read_loop [file join $cases loop_ok loopgain_20ma.csv]]
same "loop: columns in another order" [lindex [dict get $l20 phase] end] -150
lassign [dsplot::crossover $l20] fc pc
near "loop: 0 dB at 2 MHz" $fc 2e6 0.05
near "loop: phase interpolated there" $pc -108.0618 1e-3
set lw [dsplot::read_loop [file join $cases loop_wrap loopgain_0p1ma.csv]]
same "loop: phase unwrapped past -180 deg" [dict get $lw phase] {-170 -185.0 -190}
same "loop: no crossing" [dsplot::crossover {f {1 10} mag {-1 -2} phase {-90 -90}}] {}
same "loop: a rise through 0 dB is no crossover" [dsplot::crossover {f {1 10} mag {-1 2} phase {-90 -90}}] {}
same "hertz: kHz" [dsplot::hertz 400e3] "400 kHz"
same "hertz: MHz" [dsplot::hertz 2e6] "2 MHz"
same "hertz: below 1 kHz" [dsplot::hertz 999] "999 Hz"
same "tics: 1, 2, 5 within the range" [dsplot::frequency_tics 50e3 2.5e6] \
    {("50 kHz" 50000.0, "100 kHz" 100000.0, "200 kHz" 200000.0, "500 kHz" 500000.0, "1 MHz" 1000000.0, "2 MHz" 2000000.0)}
same "tics: decades over four decades" [dsplot::frequency_tics 1e3 1e7] \
    {("1 kHz" 1000.0, "10 kHz" 10000.0, "100 kHz" 100000.0, "1 MHz" 1000000.0, "10 MHz" 10000000.0)}
fails "loop: garbled number" {dsplot::read_loop [file join $cases loop_garbled loopgain_0p1ma.csv]} "*no number*"
fails "loop: missing column" {dsplot::read_loop [file join $cases loop_column loopgain_0p1ma.csv]} "*no column phase_deg*"
fails "loop: frequency not rising" {dsplot::read_loop [file join $cases loop_backwards loopgain_0p1ma.csv]} "*rising*"
fails "loop: missing file" {dsplot::read_loop [file join $cases loop_missing loopgain_20ma.csv]} "*no file*"

# DRAWING
# every plot once into the scratch folder; a bad input draws nothing

set mcrun [file join $scratch mc]
file mkdir [file join $mcrun spec error]
foreach path [glob -directory [file join $root tests cases mc] *.txt] {
    set base [file rootname [file tail $path]]
    if {$base eq "values"} {
        file copy $path [file join $mcrun spec values.csv]
    } else {
        file mkdir [file join $mcrun spec error $base]
        file copy $path [file join $mcrun spec error $base post.log]
        file copy [file join $cases cells_schematic.txt] [file join $mcrun spec error $base cells.spice]
    }
}
same "netlist: every sample on the schematics" [dsplot::netlist_of_samples $mcrun] "the schematics"
file copy -force [file join $cases cells_extracted.txt] [file join $mcrun spec error tt_sample_2 cells.spice]
fails "netlist: samples that differ" {dsplot::netlist_of_samples $mcrun} "*different netlists*"
file copy -force [file join $cases cells_schematic.txt] [file join $mcrun spec error tt_sample_2 cells.spice]
set out [file join $scratch png]
file mkdir $out
foreach {plot run png} [list step_worst $steprun step_worst.png loadreg $loadrun loadreg.png \
                            error_mc $mcrun error_mc.png model_loop [file join $cases loop_ok] model_loop.png] {
    if {[catch {dsplot::main [list --out $out $plot $run]} message]} {
        incr failed
        puts "FAIL draw $plot: $message"
    } else {
        near "draw $plot: a PNG" [expr {[file size [file join $out $png]] > 1000}] 1 0
    }
}
file delete [file join $out model_loop.png]
fails "draw: a garbled loop file" {dsplot::main [list --out $out model_loop [file join $cases loop_garbled]]} "*no number*"
same "draw: a garbled loop file draws nothing" [file exists [file join $out model_loop.png]] 0
fails "draw: an unknown plot" {dsplot::main [list --out $out bode $loadrun]} "*unknown plot*"
fails "draw: a missing run folder" {dsplot::main [list --out $out loadreg [file join $scratch nowhere]]} "*no run folder*"

puts "datasheet_plots: $passed passed, $failed failed"
exit [expr {$failed > 0}]
