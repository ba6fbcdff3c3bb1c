set config tools/crossings.toml
set corners {ss_cold_1v62 ff_hot_1v62 ss_hot_1v98 ss_cold_rclow ss_hot_rclow ff_cold_rchigh ff_hot_rchigh}
set out build/crossings
set cores 3

# TABLE ROWS
# bench, VREF of the run (empty: none), figure, label
set rows {
    bias {} i_bias_ua  "bias current from VIN, reference included (uA)"
    bias {} i_tail_ua  "VDTC tail replica current (uA)"
    bias {} t_start_us "start-up after the end of a 2 us VIN ramp (us)"

    pre 1.0 vinp_v          "VINP at VREF 1.0 V (V)"
    pre 1.2 vinp_v          "VINP at VREF 1.2 V (V)"
    pre 1.3 vinp_v          "VINP at VREF 1.3 V (V)"
    pre 1.0 k_pre           "K_PRE at VREF 1.0 V"
    pre 1.2 k_pre           "K_PRE at VREF 1.2 V"
    pre 1.0 i_ua            "current at VREF 1.0 V (uA)"
    pre 1.2 i_ua            "current at VREF 1.2 V (uA)"
    pre 1.3 i_ua            "current at VREF 1.3 V (uA)"
    pre 1.0 rout_kohm       "output resistance at VREF 1.0 V (kohm)"
    pre 1.2 rout_kohm       "output resistance at VREF 1.2 V (kohm)"
    pre 1.0 settle_1pct_ns  "1 % settling into the VDTC pair at VREF 1.0 V (ns)"
    pre 1.2 settle_1pct_ns  "1 % settling into the VDTC pair at VREF 1.2 V (ns)"

    vdtc {} t_min_ns            "first crossing after the clock edge (ns)"
    vdtc {} k_ns_per_mv         "gain (ns/mV)"
    vdtc {} up_ns_z             "overlap at zero input, UP (ns)"
    vdtc {} dn_ns_z             "overlap at zero input, DN (ns)"
    vdtc {} sign_dt_p0p5        "sign of UP - DN at +0.5 mV"
    vdtc {} sign_dt_m0p5        "sign of UP - DN at -0.5 mV"
    vdtc {} vin_minus_vsw_v     "VIN - VSW of the detectors (V)"
    vdtc {} tail_vsd_v          "tail VSD (V)"
    vdtc {} i_vin_ua            "supply current (uA)"
    vdtc {} up_idle_max_v       "UP while idle, highest (V)"
    vdtc {} dnb_idle_min_v      "DNB while idle, lowest (V)"
    vdtc {} starved_reset_min_ns "reset with the tail starved, shortest (ns)"

    cp {} i_up_ua          "up current at VG 0.9 V (uA)"
    cp {} i_dn_ua          "down current at VG 0.9 V (uA)"
    cp {} mismatch_pct     "worst up/down mismatch, VG 0.3 V to VIN - 0.3 V (%)"
    cp {} q_net_fc         "worst net charge a cycle, VG mid-range and 0.2 V from either rail (fC)"
    cp {} up_0p15_pct      "up current at VG 0.15 V (% of nominal)"
    cp {} dn_vin_0p15_pct  "down current at VIN - 0.15 V (% of nominal)"
    cp {} i_avg_ua         "average supply current (uA)"

    pass {} vg_20ma_v    "VG for 20 mA (V)"
    pass {} i_off_ua     "leakage at VSG 0.15 V (uA)"
    pass {} dvsg_mv      "VSG change from 1 to 10 mA (mV)"
    pass {} cc_pf        "Cc (pF)"
    pass {} coupling_10ma "Cc / (Cc + C_gate) at 10 mA"
}

# RUNS
# pre at three VREF values, the other blocks once a corner
set runs [list \
    [list blocks {bias vdtc cp pass} {}] \
    [list pre {pre} {--at vref=1.0,1.2,1.3}]]
set started [clock seconds]
set failed 0
foreach run $runs {
    lassign $run folder benches at
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] -j $cores --out [file join $out $folder] {*}$at]
    puts "crossings: [join $command]"
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        puts stderr "crossings: $folder runs ended with an error: $message"
        set failed 1
    }
}

# FIGURES
# Every "name = number" line that a run printed, from its run.log and, where
# the bench has one, its post.log. A failed run or a missing figure is written
# into the table as such and fails the target.
proc figures_of {folder} {
    set result {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file readable $path]} continue
        set f [open $path r]
        foreach line [split [read $f] \n] {
            if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                dict set result $name $value
            }
        }
        close $f
    }
    return $result
}

proc run_folder {out bench corner vref} {
    set folder [expr {$bench eq "pre" ? "pre" : "blocks"}]
    set name [expr {$vref eq "" ? $corner : "${corner}_vref_$vref"}]
    return [file join $out $folder spec $bench $name]
}

proc cell {value} {
    if {abs($value) >= 1000} {return [format %.0f $value]}
    return [format %.3g $value]
}

set date [clock format $started -format %Y-%m-%d]
set table [list "# Block figures at the crossings" "" \
    "Runs of $date (`make crossings`): `signoff sim $config BENCH --corner C`, the preprocessing stage with `--at vref=1.0,1.2,1.3`." ""]
set bench_now ""
foreach {bench vref figure label} $rows {
    if {$bench ne $bench_now} {
        lappend table "" "## $bench" "" "| figure | [join $corners { | }] |" "|---[string repeat {|---} [llength $corners]]|"
        set bench_now $bench
    }
    set line "| $label |"
    foreach corner $corners {
        set folder [run_folder $out $bench $corner $vref]
        if {![file isdirectory $folder]} {
            append line " no run |"
            set failed 1
            continue
        }
        set values [figures_of $folder]
        if {[dict exists $values $figure]} {
            append line " [cell [dict get $values $figure]] |"
        } else {
            append line " missing |"
            set failed 1
        }
    }
    lappend table $line
}

file mkdir $out
set f [open [file join $out table.md] w]
puts $f [join $table \n]
close $f
puts [join $table \n]
puts [format "\ncrossings: build/crossings/table.md, %d s" [expr {[clock seconds] - $started}]]
exit $failed
