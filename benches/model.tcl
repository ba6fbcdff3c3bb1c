# The model bench. At one corner it simulates the block decks of
# benches/model/ on the sign-off's netlist, extracts the parameters of the
# real-number model (model/revdtc.sv) for VREF 1.0, 1.2 and 1.3 V, writes them
# as params_vref*.txt, runs the model's phase-margin and step benches in
# Icarus, and prints every figure as "name = number".
#
#   tclsh benches/model.tcl                 extraction, parameter files, model
#   tclsh benches/model.tcl --params-only   extraction and parameter files only
#
# It runs as a signoff command bench, in $SIGNOFF_DIR, with the kit's models
# and the corner from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST.
# Anything that fails (a simulation, a measurement, the model, a missing or
# garbled figure) exits 1 with its reason on stderr. One outcome is not a
# failure of the bench: where the model's loop gain stays above 1 up to its
# highest tone there is no margin to read, and the bench prints
# "pm_..._deg: not measured" in place of that figure, so that the row that
# reads it fails.

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the three set points; VREF 1.2 V gives the rows' figures
    variable vrefs {1.0 1.2 1.3}
    variable main_vref 1.2
    # clock and load, as every bench has them
    variable fs 10e6
    variable t_eval 50e-9
    variable c_load 200e-12
    # the core deck: VOUT - VREF of its runs in mV, and the clock period measured
    # (the third; the clock rises at 10 ns + n 100 ns)
    variable core_dvs {-6 -2 0 2 6}
    variable core_cycle 2
    # the pump deck: windows of UP alone and of DNB alone
    variable up_window {200e-9 350e-9}
    variable dn_window {550e-9 700e-9}
    # the pulse-difference line may stray from a straight one by this share of its span
    variable linearity 0.15
    # loads of the phase-margin rows, in mA, and their figure names
    variable pm_loads {0.1 0p1ma 20 20ma}
    # the load at which Cc is read from the coupling capacitance, in A
    variable cc_current 1e-3
    # every key of a parameter file, in the order written
    variable keys {corner vin vref fs t_eval k_pre pre_pole_hz k_vdtc v_os t_first t_overlap
        i_up i_dn cc c_load vsg vsd ipass cgate}
}

# NUMBERS

proc model::number {x} {
    return [expr {[string is double -strict $x] && ![string match -nocase *nan* $x] && ![string match -nocase *inf* $x]}]
}

# "1.2" -> "vref1p2": the tag of a set point in figure names
proc model::tag {vref} {
    return "vref[string map {. p} [format %.1f $vref]]"
}

# TABLES WRITTEN BY NGSPICE

# A table of wrdata (wr_singlescale, wr_vecnames): a header of names, then rows
# of numbers; blank lines (between the blocks of a nested sweep) are skipped.
# Returns a dict: names, and one list a column.
proc model::read_table {path} {
    if {![file readable $path]} {
        error "model: no table $path"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [number [lindex $names 0]]} {
        error "model: $path has no header of column names"
    }
    set ncol [llength $names]
    set columns [lrepeat $ncol {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $ncol} {
            error "model: $path line $row has [llength $fields] fields, not $ncol"
        }
        foreach x $fields {
            if {![number $x]} {
                error "model: $path line $row has a value that is no number: '$x'"
            }
        }
        for {set c 0} {$c < $ncol} {incr c} {
            lset columns $c end+1 [lindex $fields $c]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "model: $path holds fewer than two rows"
    }
    set table [dict create names $names]
    for {set c 0} {$c < $ncol} {incr c} {
        dict set table [lindex $names $c] [lindex $columns $c]
    }
    return $table
}

proc model::column {table name} {
    if {$name eq "names" || ![dict exists $table $name]} {
        error "model: no column '$name' (has [dict get $table names])"
    }
    return [dict get $table $name]
}

# A wave for the measure:: procedures: its first column as t.
proc model::as_wave {table} {
    set first [lindex [dict get $table names] 0]
    return [dict replace $table t [dict get $table $first]]
}

# SIMULATION

# Lines of an ngspice log that void its results.
proc model::log_faults {text} {
    set faults {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y(?!\s*=)} $line]
            || [regexp {simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open|Undefined parameter|^Too (few|many) parameters|is not a valid .* line|failed!|no such vector} $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

# The deck as run: its title, the corner's header and the netlist, then its
# body with .param vref set and each relative .include taken from the block
# decks' folder, since the deck runs in the run folder. A deck that asks for
# vref must define it.
proc model::compose {deck_text header netlist vref} {
    variable root
    set lines [split $deck_text \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
            && [file pathtype $path] eq "relative"} {
            set line ".include \"[file normalize [file join $root benches model $path]]\""
        }
        lappend body $line
    }
    if {$vref ne ""} {
        set found 0
        set out {}
        foreach line $body {
            if {[regexp {^\.param\s+vref\s*=} $line]} {
                set line ".param vref=$vref"
                incr found
            }
            lappend out $line
        }
        if {$found != 1} {
            error "model: the deck defines .param vref $found times, not once"
        }
        set body $out
    }
    return [join [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" {*}$body] \n]
}

# Runs benches/model/NAME.sp in the current folder as RUN.sp; returns the log.
proc model::simulate {name run vref} {
    variable root
    global env
    set path [file join $root benches model $name.sp]
    if {![file readable $path]} {error "model: no deck $path"}
    set f [open $path r]
    set text [read $f]
    close $f
    set deck [compose $text $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vref]
    set f [open $run.sp w]
    puts $f $deck
    close $f
    if {[catch {exec ngspice -b $run.sp >& $run.log} message]} {
        error "model: ngspice failed on $run.sp: [string range $message 0 300]; see $run.log"
    }
    set f [open $run.log r]
    set log [read $f]
    close $f
    set faults [log_faults $log]
    if {[llength $faults]} {
        error "model: $run.log: [lindex $faults 0]"
    }
    return $log
}

# EXTRACTION

# Least-squares line through x, y pairs: {slope intercept largest_residual}.
proc model::line_fit {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2} {
        error "model: a line needs two or more x, y pairs"
    }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys {
        if {![number $x] || ![number $y]} {error "model: '$x $y' is not a pair of numbers"}
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {error "model: a line needs two different x"}
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $intercept - $slope * $x))}]
    }
    return [list $slope $intercept $worst]
}

# K_PRE: slope of VINN - VINP against VOUT over the DC sweep about VREF.
proc model::k_pre {table} {
    set dv {}
    foreach p [column $table v(vinp)] n [column $table v(vinn)] {
        lappend dv [expr {$n - $p}]
    }
    set k [lindex [line_fit [column $table v(vout)] $dv] 0]
    if {$k <= 0} {
        error "model: K_PRE is [format %.4g $k], not positive: VINN - VINP does not follow VOUT"
    }
    return $k
}

# Pole of a low-pass magnitude response: the first frequency at which the
# magnitude falls to 1/sqrt(2) of its value at the lowest frequency,
# interpolated in log f and log magnitude.
proc model::pole_hz {freqs mags} {
    if {[llength $freqs] != [llength $mags] || [llength $freqs] < 2} {
        error "model: a pole needs two or more frequency, magnitude pairs"
    }
    set h0 [lindex $mags 0]
    if {$h0 <= 0} {error "model: the response is zero at the lowest frequency"}
    set target [expr {$h0 / sqrt(2.0)}]
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set fa [lindex $freqs [expr {$i - 1}]]
        set fb [lindex $freqs $i]
        if {$fa <= 0 || $fb <= $fa} {error "model: frequencies do not rise from above zero"}
        set ha [lindex $mags [expr {$i - 1}]]
        set hb [lindex $mags $i]
        if {$hb <= $target} {
            if {$hb <= 0} {return $fb}
            set a [expr {log($ha / $target) / log($ha / $hb)}]
            return [expr {exp(log($fa) + $a * (log($fb) - log($fa)))}]
        }
    }
    error "model: the response never falls 3 dB below its low-frequency value up to [lindex $freqs end] Hz"
}

# Charge-equivalent widths {up dn} of UP (active high) and DNB (active low),
# against VIN, over [t0, t1].
proc model::pulse_widths {table t0 t1} {
    set w [as_wave $table]
    set t [dict get $w t]
    set vin [column $table v(vin)]
    return [list [measure::pulse_width $t [column $table v(up)] $vin $t0 $t1 high] \
                 [measure::pulse_width $t [column $table v(dnb)] $vin $t0 $t1 low]]
}

# CLK rise to the first pulse edge (UP rising or DNB falling), each through
# half of VIN, within [t0, t1].
proc model::first_edge {table t0 t1} {
    set w [as_wave $table]
    set t [dict get $w t]
    set vin [column $table v(vin)]
    set half [expr {[measure::value_at $t $vin $t0] / 2.0}]
    set clk [measure::crossing_time $t [column $table v(clk)] $half rise $t0 $t1]
    set edges {}
    foreach {name direction} {v(up) rise v(dnb) fall} {
        if {![catch {measure::crossing_time $t [column $table $name] $half $direction $clk $t1} at]} {
            lappend edges $at
        }
    }
    if {![llength $edges]} {
        error "model: no UP or DNB edge follows the clock rise at [format %.4g $clk] s"
    }
    return [expr {[tcl::mathfunc::min {*}$edges] - $clk}]
}

# From the core runs at VOUT = VREF + dv (dv in V) with pulse widths w_up,
# w_dn (s): the pulse difference per volt of VOUT (positive when UP widens
# as VOUT falls), the offset (the dv at which the widths are equal), the
# overlap (the shorter pulse, averaged) and K_VDTC = that slope / K_PRE.
proc model::core_figures {dvs w_ups w_dns k_pre} {
    variable linearity
    if {[llength $dvs] < 3 || [llength $dvs] != [llength $w_ups] || [llength $dvs] != [llength $w_dns]} {
        error "model: the core needs three or more runs, each with both widths"
    }
    if {![number $k_pre] || $k_pre <= 0} {error "model: K_PRE '$k_pre' is not a positive number"}
    set diffs {}
    set shorter 0.0
    foreach u $w_ups d $w_dns {
        if {![number $u] || ![number $d]} {error "model: pulse widths '$u $d' are not numbers"}
        lappend diffs [expr {$u - $d}]
        set shorter [expr {$shorter + min($u, $d)}]
    }
    lassign [line_fit $dvs $diffs] slope intercept worst
    if {$slope >= 0} {
        error "model: the UP pulse does not widen as VOUT falls (slope [format %.4g $slope] s/V): the loop's polarity is reversed"
    }
    set span [expr {[tcl::mathfunc::max {*}$diffs] - [tcl::mathfunc::min {*}$diffs]}]
    if {$worst > $linearity * $span} {
        error "model: the pulse difference strays [format %.3g $worst] s from a line over a span of [format %.3g $span] s"
    }
    set k_out [expr {-$slope}]
    return [dict create k_out $k_out k_vdtc [expr {$k_out / $k_pre}] \
                v_os [expr {-$intercept / $slope}] t_overlap [expr {$shorter / [llength $dvs]}]]
}

# Average current of column ivg over a window.
proc model::mean_in {table name window} {
    set w [as_wave $table]
    return [measure::average [dict get $w t] [column $table $name] {*}$window]
}

# Pump currents {i_up i_dn}, both positive: the sink while UP is high pulls
# current out of VG, the source while DNB is low pushes it in.
proc model::pump_currents {table} {
    variable up_window
    variable dn_window
    set i_up [expr {-[mean_in $table ivg $up_window]}]
    set i_dn [mean_in $table ivg $dn_window]
    if {$i_up <= 0} {error "model: the pump does not sink current from VG while UP is high ([format %.4g $i_up] A)"}
    if {$i_dn <= 0} {error "model: the pump does not source current into VG while DNB is low ([format %.4g $i_dn] A)"}
    return [list $i_up $i_dn]
}

# The pass table from the DC sweep: a dict of vsg (increasing), vsd
# (increasing) and ipass, row by row (for each VSG, the values over VSD).
# Every grid point must be there once.
proc model::pass_table {table} {
    set points {}
    foreach g [column $table vsg] d [column $table vsd] i [column $table ipass] {
        set key [list [format %.6f $g] [format %.6f $d]]
        if {[dict exists $points $key]} {
            error "model: the pass sweep holds VSG $g, VSD $d twice"
        }
        dict set points $key $i
    }
    set vsg [lsort -real -unique [lmap key [dict keys $points] {lindex $key 0}]]
    set vsd [lsort -real -unique [lmap key [dict keys $points] {lindex $key 1}]]
    if {[llength $vsg] < 2 || [llength $vsd] < 2} {
        error "model: the pass sweep needs two or more values of VSG and of VSD"
    }
    if {[dict size $points] != [llength $vsg] * [llength $vsd]} {
        error "model: the pass sweep is not a full grid: [dict size $points] points for [llength $vsg] x [llength $vsd]"
    }
    set ipass {}
    foreach g $vsg {
        foreach d $vsd {
            if {![dict exists $points [list $g $d]]} {
                error "model: the pass sweep lacks VSG $g, VSD $d"
            }
            lappend ipass [dict get $points [list $g $d]]
        }
    }
    set high [lindex $ipass end]
    set low [lindex $ipass [expr {[llength $vsd] - 1}]]
    if {$high <= 0 || $high <= $low} {
        error "model: the pass current does not rise with VSG (VSG [lindex $vsg 0]: $low A, VSG [lindex $vsg end]: $high A)"
    }
    return [dict create vsg [lmap g $vsg {expr {double($g)}}] vsd [lmap d $vsd {expr {double($d)}}] ipass $ipass]
}

# Linear interpolation of y(x) at x; x rises and holds x.
proc model::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "model: interpolation needs two or more points"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "model: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    set i [measure::index_before $xs $x]
    set j [expr {min($i + 1, [llength $xs] - 1)}]
    set xa [lindex $xs $i]
    set xb [lindex $xs $j]
    if {$xb == $xa} {return [lindex $ys $i]}
    return [expr {[lindex $ys $i] + ($x - $xa) / ($xb - $xa) * ([lindex $ys $j] - [lindex $ys $i])}]
}

# The pass current over VSG at one VSD, interpolated between the table's columns.
proc model::current_at_vsd {pass vsd} {
    set grid [dict get $pass vsd]
    set m [llength $grid]
    set result {}
    set k 0
    foreach g [dict get $pass vsg] {
        set row [lrange [dict get $pass ipass] [expr {$k * $m}] [expr {$k * $m + $m - 1}]]
        lappend result [interpolate $grid $row $vsd]
        incr k
    }
    return $result
}

# The VSG at which the pass device carries current i at this VSD: the first
# crossing of the table over VSG.
proc model::vsg_for {pass vsd i} {
    set currents [current_at_vsd $pass $vsd]
    set shifted [lmap c $currents {expr {$c - $i}}]
    if {[catch {measure::zero_crossing [dict get $pass vsg] $shifted} vsg]} {
        error "model: the pass device never carries [format %.4g $i] A at VSD [format %.4g $vsd] V"
    }
    return $vsg
}

# The "cap: VSG C_GG C_GD" lines of the pass deck's log, as {vsg cgg cgd}.
proc model::cap_lines {log} {
    set vsg {}
    set cgg {}
    set cgd {}
    foreach line [split $log \n] {
        if {![regexp {^cap:(.*)$} $line -> rest]} continue
        set words [regexp -all -inline {\S+} $rest]
        if {[llength $words] != 3 || ![number [lindex $words 0]] || ![number [lindex $words 1]] || ![number [lindex $words 2]]} {
            error "model: capacitance line '$line' is not three numbers"
        }
        lassign $words v gg gd
        if {$gg <= 0 || $gd <= 0} {error "model: capacitance line '$line' holds a capacitance that is not positive"}
        lappend vsg $v
        lappend cgg $gg
        lappend cgd $gd
    }
    return [list $vsg $cgg $cgd]
}

# Cc and C_gate(VSG) on the table's VSG grid. Cc is the VG-VOUT capacitance
# where the device carries cc_current at the operating VSD; C_gate is the rest
# of the gate's capacitance (to VIN and VOUT together), so that C_gate + Cc is
# the whole gate capacitance at every VSG.
proc model::gate_capacitance {pass caps vsd_op} {
    variable cc_current
    lassign $caps vsg cgg cgd
    set grid [dict get $pass vsg]
    if {[llength $vsg] != [llength $grid]} {
        error "model: [llength $vsg] capacitance points for [llength $grid] VSG values of the table"
    }
    foreach a $vsg b $grid {
        if {abs($a - $b) > 1e-6} {error "model: capacitance at VSG $a where the table has $b"}
    }
    set cc [interpolate $grid $cgd [vsg_for $pass $vsd_op $cc_current]]
    set cgate {}
    foreach c $cgg {
        set rest [expr {$c - $cc}]
        if {$rest <= 0} {
            error "model: the gate capacitance [format %.4g $c] F is not above Cc [format %.4g $cc] F"
        }
        lappend cgate $rest
    }
    return [list $cc $cgate]
}

# PARAMETER FILES

proc model::format_number {x} {
    return [format %.6g $x]
}

# Writes a parameter file; params is a dict of every key, header a list of
# comment lines.
proc model::write_params {path params header} {
    variable keys
    foreach key $keys {
        if {![dict exists $params $key]} {error "model: parameter '$key' is missing"}
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {error "model: '$key' is no parameter"}
    }
    set lines [lmap line $header {string cat "# " $line}]
    foreach key $keys {
        set value [dict get $params $key]
        switch -- $key {
            corner {lappend lines "corner $value"}
            vsg - vsd {lappend lines "$key [llength $value] [join [lmap x $value {format_number $x}]]"}
            ipass - cgate {lappend lines "$key [join [lmap x $value {format_number $x}]]"}
            default {lappend lines "$key [format_number $value]"}
        }
    }
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# Reads a parameter file as the model does; a missing, repeated or unknown key,
# or a value that is not a number, fails with the key's name.
proc model::read_params {path} {
    variable keys
    if {![file readable $path]} {error "model: no parameter file $path"}
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set params [dict create]
    set row 0
    foreach line $lines {
        incr row
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set values [lassign [regexp -all -inline {\S+} $line] key]
        if {$key ni $keys} {error "model: $path line $row: unknown key '$key'"}
        if {[dict exists $params $key]} {error "model: $path line $row: key '$key' repeated"}
        if {[llength $values] == 0} {error "model: $path line $row: key '$key' has no value"}
        if {$key eq "corner"} {
            if {[llength $values] != 1 || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [lindex $values 0]]} {
                error "model: $path line $row: key 'corner' is not one word"
            }
            dict set params corner [lindex $values 0]
            continue
        }
        foreach x $values {
            if {![number $x]} {error "model: $path line $row: key '$key' has a value that is no number: '$x'"}
        }
        if {$key in {vsg vsd}} {
            set values [lassign $values count]
            if {$count != [llength $values] || $count < 2} {
                error "model: $path line $row: key '$key' counts $count values and holds [llength $values]"
            }
            for {set i 1} {$i < $count} {incr i} {
                if {[lindex $values $i] <= [lindex $values [expr {$i - 1}]]} {
                    error "model: $path line $row: key '$key' does not increase"
                }
            }
        } elseif {$key ni {ipass cgate} && [llength $values] != 1} {
            error "model: $path line $row: key '$key' holds [llength $values] values, not one"
        }
        dict set params $key [expr {$key ni {vsg vsd ipass cgate} ? [lindex $values 0] : $values}]
    }
    foreach key $keys {
        if {![dict exists $params $key]} {error "model: $path: key '$key' is missing"}
    }
    set n [llength [dict get $params vsg]]
    set m [llength [dict get $params vsd]]
    if {[llength [dict get $params ipass]] != $n * $m} {
        error "model: $path: key 'ipass' holds [llength [dict get $params ipass]] values, not $n x $m"
    }
    if {[llength [dict get $params cgate]] != $n} {
        error "model: $path: key 'cgate' holds [llength [dict get $params cgate]] values, not $n"
    }
    return $params
}

# MODEL OUTPUT

# The figures that the model printed as "name = number": each wanted name
# exactly once, as a finite number. An ERROR or FATAL line fails.
proc model::model_figures {text wanted} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(ERROR|FATAL|Error|Fatal)\y} $line]} {
            error "model: the model reported: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $wanted} {
            if {[dict exists $found $name]} {error "model: the model printed $name twice"}
            if {![number $value]} {error "model: the model printed $name as '$value', not a number"}
            dict set found $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {error "model: the model printed no line '$name = number'"}
    }
    return $found
}

# The step bench's undershoot at each of the eight clock phases, and the worst
# of them, which must be the one that the bench names: {{phase value ...}
# {phase value}}, the phases as the bench names them (0, 12p5, ... 87p5 ns).
proc model::step_figures {text} {
    set names {0 12p5 25 37p5 50 62p5 75 87p5}
    set got [model_figures $text [concat [lmap p $names {string cat undershoot_at $p ns_mv}] undershoot_mv undershoot_phase_ns]]
    set phases {}
    foreach p $names {
        lappend phases $p [dict get $got undershoot_at${p}ns_mv]
    }
    set worst [worst $phases]
    set value [dict get $got undershoot_mv]
    set phase [dict get $got undershoot_phase_ns]
    if {abs($value - [lindex $worst 1]) > 1e-3 || abs($phase - [string map {p .} [lindex $worst 0]]) > 1e-6} {
        error "model: the step bench's worst undershoot, $value mV at $phase ns, is not the worst of its phases ([lindex $worst 1] mV at [string map {p .} [lindex $worst 0]] ns)"
    }
    return [list $phases $worst]
}

# The largest of named values, {name value}; the first on a tie.
proc model::worst {pairs} {
    if {[llength $pairs] < 2 || [llength $pairs] % 2} {error "model: a worst needs name, value pairs"}
    set best {}
    foreach {name value} $pairs {
        if {![number $value]} {error "model: '$value' of $name is not a number"}
        if {$best eq "" || $value > [lindex $best 1]} {set best [list $name $value]}
    }
    return $best
}

# RUN

# What the netlist holds, from signoff's comments: "* CELL, extracted by ...".
proc model::netlist_origin {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set drawn [regexp -all -inline -line {^\* (\w+), extracted by} $text]
    set drawn [lmap {whole name} $drawn {set name}]
    if {![llength $drawn]} {return "every cell as its schematic"}
    return "[join $drawn { and }] from their extracted layouts, the other cells as schematics"
}

proc model::figure {name value} {
    if {![number $value]} {error "model: figure $name is '$value', not a number"}
    puts [format "%s = %.6g" $name $value]
}

# Extracts the parameters at one set point; returns {params figures}, the
# figures as name, value pairs. pump holds {i_up i_dn}.
proc model::extract {vref pump} {
    global env
    variable fs
    variable t_eval
    variable c_load
    variable core_dvs
    variable core_cycle
    set t [tag $vref]

    simulate pre pre_$t $vref
    file rename -force pre_dc.txt pre_dc_$t.txt
    file rename -force pre_ac.txt pre_ac_$t.txt
    set k_pre [k_pre [read_table pre_dc_$t.txt]]
    set ac [read_table pre_ac_$t.txt]
    set pole [pole_hz [column $ac f] [column $ac h]]

    simulate core core_$t $vref
    set t0 [expr {10e-9 + $core_cycle * 100e-9 - 5e-9}]
    set t1 [expr {$t0 + 100e-9}]
    set w_ups {}
    set w_dns {}
    foreach dv $core_dvs {
        file rename -force core_dv$dv.txt core_${t}_dv$dv.txt
        set run [read_table core_${t}_dv$dv.txt]
        lassign [pulse_widths $run $t0 $t1] u d
        lappend w_ups $u
        lappend w_dns $d
        if {$dv == 0} {set t_first [first_edge $run $t0 $t1]}
    }
    if {![info exists t_first]} {error "model: the core deck has no run at zero input"}
    set core [core_figures [lmap dv $core_dvs {expr {$dv * 1e-3}}] $w_ups $w_dns $k_pre]

    set log [simulate pass pass_$t $vref]
    file rename -force pass_dc.txt pass_dc_$t.txt
    set pass [pass_table [read_table pass_dc_$t.txt]]
    set vin $env(SIGNOFF_VDD)
    set vsd_op [expr {$vin - $vref}]
    lassign [gate_capacitance $pass [cap_lines $log] $vsd_op] cc cgate

    set params [dict create corner $env(SIGNOFF_CORNER) vin $vin vref $vref fs $fs t_eval $t_eval \
        k_pre $k_pre pre_pole_hz $pole k_vdtc [dict get $core k_vdtc] v_os [dict get $core v_os] \
        t_first $t_first t_overlap [dict get $core t_overlap] i_up [lindex $pump 0] i_dn [lindex $pump 1] \
        cc $cc c_load $c_load vsg [dict get $pass vsg] vsd [dict get $pass vsd] \
        ipass [dict get $pass ipass] cgate $cgate]
    set figures [list \
        k_pre_$t $k_pre \
        pre_pole_${t}_mhz [expr {$pole * 1e-6}] \
        k_vdtc_${t}_ns_per_mv [expr {[dict get $core k_vdtc] * 1e6}] \
        k_out_${t}_ns_per_mv [expr {[dict get $core k_out] * 1e6}] \
        v_os_${t}_mv [expr {[dict get $core v_os] * 1e3}] \
        t_first_${t}_ns [expr {$t_first * 1e9}] \
        t_overlap_${t}_ns [expr {[dict get $core t_overlap] * 1e9}] \
        cc_${t}_pf [expr {$cc * 1e12}]]
    foreach {i name} {1e-4 0p1ma 1e-3 1ma 2e-2 20ma} {
        set vsg [vsg_for $pass $vsd_op $i]
        lappend figures vsg_${name}_${t}_v $vsg c_gate_${name}_${t}_pf [expr {1e12 * [interpolate [dict get $pass vsg] $cgate $vsg]}]
    }
    return [list $params $figures]
}

# Compiles the model (its measurement package, then the regulator) with one of
# its benches into the current folder.
proc model::compile {bench} {
    variable root
    set sources [list [file join $root model revdtc_meas.sv] [file join $root model revdtc.sv] [file join $root model $bench.sv]]
    foreach source $sources {
        if {![file readable $source]} {error "model: no model source $source"}
    }
    if {[catch {exec iverilog -g2012 -o $bench.vvp {*}$sources >& $bench.compile.log} message]} {
        error "model: iverilog failed on $bench: see $bench.compile.log"
    }
    return $bench.vvp
}

# Runs a compiled bench with plusargs; returns its output, also kept in LOG.
proc model::run_model {vvp log args} {
    if {[catch {exec vvp -n $vvp {*}$args >& $log} message]} {
        error "model: vvp $vvp $args failed: see $log"
    }
    set f [open $log r]
    set text [read $f]
    close $f
    return $text
}

proc model::main {argv} {
    global env
    variable vrefs
    variable main_vref
    variable pm_loads
    set params_only 0
    foreach arg $argv {
        if {$arg eq "--params-only"} {
            set params_only 1
        } else {
            error "model: unknown argument '$arg' (usage: tclsh benches/model.tcl ?--params-only?)"
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "model: $name is unset; the model bench runs under signoff (a \[\[bench\]\] with command and cell)"
        }
    }
    if {![number $env(SIGNOFF_VDD)]} {error "model: SIGNOFF_VDD '$env(SIGNOFF_VDD)' is no number"}
    cd $env(SIGNOFF_DIR)

    simulate cp cp ""
    set pump [pump_currents [read_table cp.txt]]
    set figures [list i_up_ua [expr {[lindex $pump 0] * 1e6}] i_dn_ua [expr {[lindex $pump 1] * 1e6}]]

    set origin [netlist_origin $env(SIGNOFF_NETLIST)]
    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? ", mismatch sample seed $env(SIGNOFF_SEED)" : ""}]
    set files {}
    foreach vref $vrefs {
        lassign [extract $vref $pump] params more
        lappend figures {*}$more
        set path [file join $env(SIGNOFF_DIR) params_vref[format %.1f $vref].txt]
        write_params $path $params [list \
            "revdtc model parameters at corner $env(SIGNOFF_CORNER) (VIN $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C$seed), VREF [format %.1f $vref] V." \
            "Generated by `tclsh benches/model.tcl[expr {$params_only ? " --params-only" : ""}]` (the model bench, under signoff) from its block decks benches/model/*.sp" \
            "in ngspice, $origin, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]." \
            "Do not edit: rerun the bench. SI units; the keys are described in model/revdtc.sv."]
        read_params $path
        dict set files $vref $path
    }
    foreach {name value} $figures {
        figure $name $value
    }
    if {$params_only} return

    set pm [compile tb_pm]
    set step [compile tb_step]
    foreach vref $vrefs {
        set t [tag $vref]
        set suffix [expr {$vref == $main_vref ? "" : "_$t"}]
        foreach {load name} $pm_loads {
            set csv [expr {$vref == $main_vref ? "loopgain_$name.csv" : "loopgain_${name}_$t.csv"}]
            set out [run_model $pm pm_${name}_$t.log +params=[dict get $files $vref] +iload_ma=$load +csv=$csv]
            if {![file exists $csv]} {error "model: tb_pm wrote no $csv"}
            if {[regexp -line {^pm_deg: not measured(.*)$} $out -> why]} {
                # |T| above 1 up to the highest tone: no margin to read; the row that
                # needs this figure fails for the want of it
                model_figures $out {}
                puts "pm_${name}${suffix}_deg: not measured$why"
                continue
            }
            set got [model_figures $out {fc_hz pm_deg}]
            figure pm_${name}${suffix}_deg [dict get $got pm_deg]
            figure fc_${name}${suffix}_khz [expr {[dict get $got fc_hz] * 1e-3}]
        }
    }
    set out [run_model $step step.log +params=[dict get $files $main_vref]]
    lassign [step_figures $out] phases worst
    foreach {name value} $phases {
        figure undershoot_at${name}ns_mv $value
    }
    figure undershoot_mv [lindex $worst 1]
    figure undershoot_phase_ns [string map {p .} [lindex $worst 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
