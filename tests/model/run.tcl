# The real-number model's own tests, run from anywhere:
#   tclsh tests/model/run.tcl              the tests (about 30 s)
#   tclsh tests/model/run.tcl -doubled     also the loop test on five wrong models, each with one
#                                          of K_PRE, K_VDTC, I_CP, fs or Cc doubled, which it must
#                                          catch (about a minute more)
# Prints one line per failure, the counts, and exits non-zero on any failure. Scratch files go
# to build/tests/model/. Needs Icarus Verilog (iverilog -g2012, vvp).
#
#   table     the pass table: bilinear on both axes, edges, slopes, C_gate, VG for a load
#   pulse     a known dVM gives the known charge on VG, both signs, saturation, overlap
#   meas      the benches' measurements on known signals, and the inputs they must refuse
#   reader    the parameter file: a good one in any order, and each kind of bad one
#   loop      the model's loop against the closed form of tests/model/closed_form.tcl
#   time step the undershoot at the model's step against a five times finer one

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tests model closed_form.tcl]

set scratch [file join build tests model]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0
set doubled [expr {[lsearch -exact $argv -doubled] >= 0}]
foreach a $argv {
    if {$a ne "-doubled"} { puts stderr "run.tcl: unknown option $a"; exit 2 }
}

proc pass {} { incr ::passed }
proc fail {name why} {
    incr ::failed
    puts "FAIL $name: $why"
}

# iverilog; a compile failure is a failure of every test that needs it
proc compile {name sources} {
    set out [file join $::scratch $name.vvp]
    if {[catch {exec iverilog -g2012 -I tests/model -o $out {*}$sources 2>@1} msg]} {
        fail "compile $name" $msg
        return ""
    }
    return $out
}

# vvp; returns {exit-code output}
proc simulate {vvp args} {
    set rc 0
    if {[catch {exec nice -n 5 vvp -n $vvp {*}$args 2>@1} out opts]} {
        set rc 1
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set rc [lindex $code 2] }
    }
    list $rc $out
}

# counts a bench's `check NAME ok` lines; the bench must end with `checks done` and exit 0
proc count_checks {name result} {
    lassign $result rc out
    set n 0
    foreach line [split $out \n] {
        if {[regexp {^check (.*) ok$} $line -> what]} {
            incr n
            pass
        } elseif {[regexp {^check (.*) FAILED: (.*)$} $line -> what why]} {
            fail "$name: $what" $why
        }
    }
    if {$rc != 0 || [string first "checks done" $out] < 0} {
        fail $name "the bench did not finish (exit $rc): [string range $out end-400 end]"
    } elseif {$n == 0} {
        fail $name "no check ran"
    }
}

# a run that must stop (non-zero exit) with a message matching pattern
proc refused {name result pattern} {
    lassign $result rc out
    if {$rc != 0 && [string match $pattern $out]} {
        pass
    } else {
        fail $name "expected a stop with '$pattern', got exit $rc: [string range $out 0 300]"
    }
}

# the figure `name = value` from a bench's output, or an error
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v] || ![string is double -strict $v]} {
        error "no figure $name"
    }
    return $v
}

# ---- table, pulse, meas ------------------------------------------------------------------

set vvp [compile tb_table {model/revdtc.sv tests/model/tb_table.sv}]
if {$vvp ne ""} { count_checks table [simulate $vvp] }

# the pulse's charge does not depend on the step: three steps, one far coarser than a pulse
foreach dt {0.5 0.1 1.0} {
    set vvp [compile tb_pulse_$dt [list -Ptb_pulse.DT_NS=$dt model/revdtc.sv tests/model/tb_pulse.sv]]
    if {$vvp ne ""} { count_checks "pulse at a $dt ns step" [simulate $vvp] }
}

set vvp [compile tb_meas {model/revdtc_meas.sv tests/model/tb_meas.sv}]
if {$vvp ne ""} {
    count_checks meas [simulate $vvp]
    foreach {c pattern} {
        tone_partial      {*tone: the window holds 2.5 periods*}
        tone_nan          {*tone: sample 17 is nan*}
        tone_empty        {*tone: 0 samples*}
        cross_none_above  {*crossover: |T| stays above 0 dB*}
        cross_none_below  {*crossover: |T| is -1 dB at the lowest tone*}
        cross_nan         {*crossover: point 1 is*nan*}
        cross_order       {*crossover: frequencies do not increase*}
        worst_nan         {*worst: value 1 is nan*}
        worst_empty       {*worst: no values*}
        average_short     {*worst_average: 50 samples hold no whole*}
    } {
        refused "meas refuses $c" [simulate $vvp +case=$c] $pattern
    }
}

# ---- reader --------------------------------------------------------------------------------

set good [file join tests cases model linear.txt]
set fh [open $good]
set good_lines [split [string trimright [read $fh] \n] \n]
close $fh

# a copy of the good file with one change: a proc over its list of lines
proc variant {name body} {
    set lines [apply [list lines $body] $::good_lines]
    set path [file join $::scratch $name.txt]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}
proc without {lines key} { lsearch -all -inline -not -regexp $lines "^$key\\s" }
proc replace {lines key text} {
    set i [lsearch -regexp $lines "^$key\\s"]
    lreplace $lines $i $i $text
}

set vvp [compile tb_read {model/revdtc.sv tests/model/tb_read.sv}]
if {$vvp ne ""} {
    lassign [simulate $vvp +params=$good] rc out_good
    if {$rc != 0 || ![string match "*read corner test vin 1.8 vref 1.2 fs 1e+07*k_vdtc 3e-07*" $out_good]
            || ![string match "*grid 15 x 5, vsg 0.4..1.8, vsd 0.2..1.8, ipass last 0.007, cgate last 1.3e-12*" $out_good]} {
        fail "reader: the good file" "exit $rc: $out_good"
    } else { pass }
    # the same keys in the opposite order, with comments and blank lines between: the same values
    set path [variant reversed {
        set out {}
        foreach l [lreverse $lines] { lappend out $l "" "   # a comment" }
        return $out
    }]
    lassign [simulate $vvp +params=$path] rc out
    if {$rc != 0 || $out ne $out_good} { fail "reader: keys in another order" "exit $rc: $out" } else { pass }
    # a value with a trailing comment and tabs
    set path [variant tabs { replace $lines cc "cc\t8e-12\t# Cc" }]
    lassign [simulate $vvp +params=$path] rc out
    if {$rc != 0 || $out ne $out_good} { fail "reader: tabs and a trailing comment" "exit $rc: $out" } else { pass }

    foreach {name body pattern} {
        missing_key     { without $lines cc }
                        {*key cc is missing*}
        missing_table   { without $lines ipass }
                        {*key ipass is missing*}
        unknown_key     { linsert $lines 5 "c_gate_extra 1e-12" }
                        {*unknown key c_gate_extra*}
        misspelt_key    { replace $lines k_vdtc "kvdtc 0.3e-6" }
                        {*unknown key kvdtc*}
        repeated_key    { linsert $lines 5 "i_up 11e-6" }
                        {*key i_up repeated*}
        garbled_number  { replace $lines k_vdtc "k_vdtc 0.3e-6x" }
                        {*key k_vdtc*'0.3e-6x' is not a number*}
        garbled_comma   { replace $lines cc "cc 8,0e-12" }
                        {*key cc*'8,0e-12' is not a number*}
        garbled_table   { replace $lines cgate "cgate 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3e-12 1.3pF" }
                        {*key cgate*'1.3pF' is not a number*}
        empty_value     { replace $lines fs "fs" }
                        {*key fs*no value*}
        two_values      { replace $lines t_eval "t_eval 25e-9 50e-9" }
                        {*key t_eval*2 values where one is expected*}
        grid_count      { replace $lines vsd "vsd 6 0.2 0.6 1.0 1.4 1.8" }
                        {*key vsd*count 6 but 5 values*}
        grid_order      { replace $lines vsd "vsd 5 0.2 0.6 1.4 1.0 1.8" }
                        {*key vsd*not increasing*}
        table_short     { replace $lines ipass "ipass 0 0 0" }
                        {*key ipass*3 values where 75 are expected*}
        first_past_eval { replace $lines t_first "t_first 30e-9" }
                        {*key t_first*within the evaluation*}
        negative_cc     { replace $lines cc "cc -8e-12" }
                        {*key cc*must be positive*}
        eval_past_period { replace $lines t_eval "t_eval 100e-9" }
                        {*key t_eval*shorter than the clock period*}
    } {
        refused "reader refuses $name" [simulate $vvp +params=[variant $name $body]] $pattern
    }
    refused "reader refuses a missing file" [simulate $vvp +params=[file join $scratch none.txt]] \
        {*cannot open the parameter file*none.txt*}
}

# ---- loop against the closed form ------------------------------------------------------------
#
# tests/cases/model/linear.txt at 1 mA: VSG 0.6 V, VSD 0.6 V, gm 5 mS, gds 0, C_gate 1.3 pF,
# Cc 8 pF, c_load 200 pF, K_PRE 0.65, K_VDTC 0.3 ns/mV, I_CP 10 uA, fs 10 MHz, the stage's
# pole at 1 MHz, t_first 10 ns. Eq. (14) gives a UGBW of 388 kHz; the closed form with the
# pole, the output pole (3.4 MHz), the zero, the delay and the aliases gives the crossover and
# margin that the model must show: within 10 % and 3 deg. The loop delay is t_first alone: the
# pump's charge for the sample at the clock rise arrives as a pulse at the first crossing, and
# the sampling holds nothing, so it adds no half period; it folds the response at f - k fs
# onto f instead, which closed_form::T sums (the derivation is in closed_form.tcl). A half
# period of further delay would cost 6.5 deg at the crossover, twice the tolerance. A factor of 2 in K_PRE,
# K_VDTC, I_CP or fs moves the model's crossover by about +77 % and its margin by about -19 deg,
# and one in Cc by -47 % and +13 deg (run.tcl -doubled runs each of the five).

set fc_tol 0.10
set pm_tol 3.0
set pm_vvp [compile tb_pm {model/revdtc_meas.sv model/revdtc.sv model/tb_pm.sv}]

# runs tb_pm on a parameter file; returns {fc pm} or an error
proc loop_run {vvp params csv} {
    lassign [simulate $vvp +params=$params +iload_ma=1 +csv=$csv] rc out
    if {$rc != 0} { error "tb_pm stopped (exit $rc): [string range $out end-400 end]" }
    list [figure $out fc_hz] [figure $out pm_deg]
}

# the verdict of one comparison with the closed form {fc pm}: "" when within the tolerances
proc loop_verdict {fc pm cf} {
    lassign $cf fc_cf pm_cf
    set why ""
    if {abs($fc / $fc_cf - 1.0) > $::fc_tol} {
        append why [format "fc %.4g Hz against %.4g (%+.1f %%) " $fc $fc_cf [expr {100.0 * ($fc / $fc_cf - 1.0)}]]
    }
    if {abs($pm - $pm_cf) > $::pm_tol} {
        append why [format "margin %.2f deg against %.2f" $pm $pm_cf]
    }
    return $why
}

# the closed form's {fc pm} for a parameter file, at 1 mA: VSG 0.6 V on the linear table
# I = 5 mS (VSG - 0.4 V), VSD = vin - vref - v_os
proc loop_closed_form {path} {
    set p [closed_form::read_params $path]
    set vsd_op [expr {[dict get $p vin] - [dict get $p vref] - [dict get $p v_os]}]
    closed_form::margin $p 0.6 $vsd_op
}

# the good file, and the same with the stage's pole at 400 kHz, near the crossover, where the
# stage costs about 40 deg: the model must lose the margin that the closed form loses
set slow_pole [variant slow_pole { replace $lines pre_pole_hz "pre_pole_hz 0.4e6" }]
set cf_good [loop_closed_form $good]
if {$pm_vvp ne ""} {
    foreach {name path} [list "the test loop" $good "the test loop, stage pole at 400 kHz" $slow_pole] {
        lassign [loop_closed_form $path] fc_cf pm_cf ugbw
        puts [format "loop, %s: closed form fc %.4g Hz, margin %.2f deg (eq. 14 alone: %.4g Hz)" \
                  $name $fc_cf $pm_cf $ugbw]
        set t0 [clock milliseconds]
        if {[catch {loop_run $pm_vvp $path [file join $scratch pm_[file rootname [file tail $path]].csv]} r]} {
            fail "loop, $name" $r
            continue
        }
        lassign $r fc pm
        puts [format "loop, %s: model fc %.4g Hz, margin %.2f deg (%.1f s)" $name $fc $pm \
                  [expr {([clock milliseconds] - $t0) / 1000.0}]]
        set why [loop_verdict $fc $pm [list $fc_cf $pm_cf]]
        if {$why eq ""} { pass } else { fail "loop, $name, against the closed form" $why }
    }
    if {$doubled} {
        foreach {what keys} {K_PRE k_pre K_VDTC k_vdtc I_CP {i_up i_dn} fs fs Cc cc} {
            set lines $good_lines
            foreach k $keys {
                set i [lsearch -regexp $lines "^$k\\s"]
                set lines [lreplace $lines $i $i "$k [expr {2.0 * [lindex [lindex $lines $i] 1]}]"]
            }
            set path [file join $scratch doubled_[lindex $keys 0].txt]
            set f [open $path w]
            puts $f [join $lines \n]
            close $f
            if {[catch {loop_run $pm_vvp $path [file join $scratch pm_doubled_[lindex $keys 0].csv]} r]} {
                fail "loop with $what doubled" $r
                continue
            }
            lassign $r fc pm
            set why [loop_verdict $fc $pm $cf_good]
            if {$why ne ""} {
                pass
                puts "loop with $what doubled, against the closed form of the test loop: caught: $why"
            } else {
                fail "loop with $what doubled" [format "not caught: fc %.4g Hz, margin %.2f deg" $fc $pm]
            }
        }
    }
}

# ---- time step ------------------------------------------------------------------------------
#
# The undershoot at one phase on the stand-in table, at the model's 0.5 ns step and at 0.1 ns:
# within 0.5 mV (0.2 %) of each other.

set us {}
foreach dt {0.5 0.1} {
    set vvp [compile tb_step_$dt [list -Ptb_step.DT_NS=$dt model/revdtc_meas.sv model/revdtc.sv model/tb_step.sv]]
    if {$vvp eq ""} continue
    lassign [simulate $vvp +params=tests/cases/model/standin_tt.txt +phase_ns=0] rc out
    if {$rc != 0 || [catch {figure $out undershoot_at0ns_mv} u]} {
        fail "step at $dt ns" "exit $rc: [string range $out end-400 end]"
        continue
    }
    lappend us $u
}
if {[llength $us] == 2} {
    lassign $us u5 u1
    puts [format "time step: undershoot %.3f mV at 0.5 ns, %.3f mV at 0.1 ns" $u5 $u1]
    if {abs($u5 - $u1) <= 0.5} { pass } else { fail "time step" "undershoot $u5 mV at 0.5 ns against $u1 mV at 0.1 ns" }
}

puts "model tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
