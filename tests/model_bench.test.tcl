# Tests of the model bench's measurements (benches/model.tcl): each extraction
# on a signal with a known answer, the parameter file written and read back,
# and missing or garbled inputs, which must fail.
#
#   tclsh tests/model_bench.test.tcl ?SCRATCH?    (default build/tests/model_bench)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model.tcl]

set cases [file join $root tests cases model_bench]
set scratch [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tests model_bench]}]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests check.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Writes a table as ngspice's wrdata does: a header of names, then rows
# sampled from Tcl expressions of x over [x0, x1].
proc write_table {path names n x0 x1 expressions} {
    set f [open $path w]
    puts $f " [join $names {  }]"
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$x0 + ($x1 - $x0) * $i / double($n)}]
        set row [list [format %.12e $x]]
        foreach e $expressions {
            lappend row [format %.12e [expr $e]]
        }
        puts $f " [join $row {  }]"
    }
    close $f
}

# TABLES

write_table [file join $scratch dc.txt] {v-sweep v(vout) v(vinp) v(vinn)} 8 -0.01 0.01 \
    {{1.2 + $x} {0.6} {0.6 + 0.62 * $x}}
set dc [model::read_table [file join $scratch dc.txt]]
same "table: names" [dict get $dc names] {v-sweep v(vout) v(vinp) v(vinn)}
same "table: rows" [llength [model::column $dc v(vout)]] 9
near "table: last value" [lindex [model::column $dc v(vinn)] end] [expr {0.6 + 0.62 * 0.01}] 1e-12
fails "table: no such column" {model::column $dc v(vg)} "*no column 'v(vg)'*"
fails "table: missing file" {model::read_table [case nowhere.txt]} "*no table*"
fails "table: garbled number" {model::read_table [case table_garbled.txt]} "*no number*"
fails "table: nan" {model::read_table [case table_nan.txt]} "*no number*"
fails "table: short row" {model::read_table [case table_short_row.txt]} "*3 fields, not 4*"
fails "table: no header" {model::read_table [case table_no_header.txt]} "*no header*"

# LOGS AND DECKS

same "log: a clean run" [model::log_faults [slurp [case log_clean.txt]]] {}
same "log: an error" [llength [model::log_faults [slurp [case log_error.txt]]]] 1
same "log: a time step too small" [llength [model::log_faults [slurp [case log_timestep.txt]]]] 2

set deck [model::compose [slurp [case deck.sp]] /h/header.spice /n/cells.spice 1.3]
set lines [split $deck \n]
same "deck: title first" [lindex $lines 0] "model test deck: a title, a vref default and a body"
same "deck: header" [lindex $lines 1] {.include "/h/header.spice"}
same "deck: netlist" [lindex $lines 2] {.include "/n/cells.spice"}
same "deck: vref set" [lsearch -all -inline $lines .param*] [list {.param vref=1.3}]
same "deck: no vref asked" [llength [split [model::compose [slurp [case deck_no_vref.sp]] h n ""] \n]] 6
fails "deck: vref defined twice" {model::compose "title\n.param vref=1.2\n.param vref=1.0\n" h n 1.3} "*defines .param vref 2 times*"
fails "deck: vref asked but not defined" {model::compose [slurp [case deck_no_vref.sp]] h n 1.0} "*defines .param vref 0 times*"
set deck [split [model::compose "title\n.include ../ibias_source.inc\n.include \"/abs/x.inc\"\n.include sub/y.inc\n" h n ""] \n]
same "deck: relative include from the block decks' folder" [lindex $deck 3] ".include \"[file join $root benches ibias_source.inc]\""
same "deck: absolute include kept" [lindex $deck 4] {.include "/abs/x.inc"}
same "deck: include below the block decks' folder" [lindex $deck 5] ".include \"[file join $root benches model sub y.inc]\""

# LINE FIT AND K_PRE

lassign [model::line_fit {-2 -1 1 3} {-5 -3 1 5}] slope intercept worst
near "line: slope" $slope 2.0 1e-12
near "line: intercept" $intercept -1.0 1e-12
near "line: straight" $worst 0.0 1e-12
fails "line: one x" {model::line_fit {1 1 1} {1 2 3}} "*two different x*"

near "K_PRE" [model::k_pre $dc] 0.62 1e-9
# VINP following VOUT in place of VINN: the stage's sign is reversed
write_table [file join $scratch dc_swapped.txt] {v-sweep v(vout) v(vinp) v(vinn)} 8 -0.01 0.01 \
    {{1.2 + $x} {0.6 + 0.62 * $x} {0.6}}
fails "K_PRE: swapped outputs" {model::k_pre [model::read_table [file join $scratch dc_swapped.txt]]} "*not positive*"

# POLE
# one pole at 3.7 MHz, 20 points a decade from 10 kHz; then 7.4 MHz
foreach fp {3.7e6 7.4e6} {
    set freqs {}
    set mags {}
    for {set i 0} {$i <= 100} {incr i} {
        set f [expr {1e4 * 10 ** ($i / 20.0)}]
        lappend freqs $f
        lappend mags [expr {0.62 / sqrt(1 + ($f / $fp) ** 2)}]
    }
    near "pole at $fp Hz" [model::pole_hz $freqs $mags] $fp [expr {0.01 * $fp}]
}
fails "pole: flat response" {model::pole_hz {1e4 1e5 1e6} {0.6 0.6 0.59}} "*never falls 3 dB*"
fails "pole: frequencies fall" {model::pole_hz {1e5 1e4 1e3} {0.6 0.3 0.1}} "*do not rise*"

# PULSES
# clock through half of VIN at 210 ns; UP high 235-247 ns (12 ns), DNB low
# 236-237 ns (1 ns), each through half of VIN 10 ps later; 1.8 V, 20 ps
# edges, sampled every 10 ps
proc pulse {x a b} {
    # 0 before a, 1 from a to b, 20 ps linear edges
    set up [expr {min(1.0, max(0.0, ($x - $a) / 20e-12))}]
    set down [expr {min(1.0, max(0.0, ($x - $b) / 20e-12))}]
    return [expr {$up - $down}]
}
proc core_wave {path up_at up_end dn_at dn_end} {
    write_table $path {time v(up) v(dnb) v(vin) v(clk)} 10000 205e-9 305e-9 [list \
        "1.8 * \[pulse \$x $up_at $up_end\]" \
        "1.8 * (1 - \[pulse \$x $dn_at $dn_end\])" \
        "1.8" \
        "1.8 * \[pulse \$x 209.99e-9 259.99e-9\]"]
}
core_wave [file join $scratch up.txt] 235e-9 247e-9 236e-9 237e-9
set run [model::read_table [file join $scratch up.txt]]
lassign [model::pulse_widths $run 205e-9 305e-9] u d
near "pulse: UP width" $u 12e-9 2e-12
near "pulse: DNB width" $d 1e-9 2e-12
near "first edge: UP first" [model::first_edge $run 205e-9 305e-9] 25.01e-9 2e-12
core_wave [file join $scratch dn.txt] 236e-9 237e-9 233e-9 245e-9
set run [model::read_table [file join $scratch dn.txt]]
lassign [model::pulse_widths $run 205e-9 305e-9] u d
near "pulse, other order: UP width" $u 1e-9 2e-12
near "pulse, other order: DNB width" $d 12e-9 2e-12
near "first edge: DNB first" [model::first_edge $run 205e-9 305e-9] 23.01e-9 2e-12
core_wave [file join $scratch none.txt] 400e-9 401e-9 400e-9 401e-9
fails "first edge: no pulse" {model::first_edge [model::read_table [file join $scratch none.txt]] 205e-9 305e-9} "*no UP or DNB edge*"

# CORE FIGURES
# K_PRE K_VDTC = 0.2 ns/mV at VOUT, offset +0.3 mV, overlap 1 ns, K_PRE 0.6
proc widths {dvs k vos overlap} {
    set ups {}
    set dns {}
    foreach dv $dvs {
        set dt [expr {-$k * ($dv - $vos)}]
        lappend ups [expr {$overlap + max($dt, 0.0)}]
        lappend dns [expr {$overlap + max(-$dt, 0.0)}]
    }
    return [list $ups $dns]
}
set dvs {-0.006 -0.002 0 0.002 0.006}
lassign [widths $dvs 0.2e-6 0.3e-3 1e-9] ups dns
set core [model::core_figures $dvs $ups $dns 0.6]
near "core: K at VOUT" [dict get $core k_out] 0.2e-6 1e-12
near "core: K_VDTC" [dict get $core k_vdtc] [expr {0.2e-6 / 0.6}] 1e-12
near "core: offset, positive" [dict get $core v_os] 0.3e-3 1e-9
near "core: overlap" [dict get $core t_overlap] 1e-9 1e-15
lassign [widths $dvs 0.2e-6 -0.5e-3 1e-9] ups dns
near "core: offset, negative" [dict get [model::core_figures $dvs $ups $dns 0.6] v_os] -0.5e-3 1e-9
fails "core: reversed polarity" {model::core_figures $dvs $dns $ups 0.6} "*polarity is reversed*"
# a pulse difference that saturates at 0.4 ns is no line
set flat_ups {}
set flat_dns {}
foreach u $ups d $dns {
    lappend flat_ups [expr {min($u, 1.4e-9)}]
    lappend flat_dns [expr {min($d, 1.4e-9)}]
}
fails "core: saturated" {model::core_figures $dvs $flat_ups $flat_dns 0.6} "*strays*"
fails "core: two runs" {model::core_figures {-0.002 0.002} {1e-9 2e-9} {2e-9 1e-9} 0.6} "*three or more*"
fails "core: K_PRE not a number" {model::core_figures $dvs $ups $dns x} "*not a positive number*"

# PUMP
# -10 uA while UP is high (50-360 ns), +11 uA while DNB is low (400-700 ns)
proc pump_wave {path up dn} {
    write_table $path {time ivg v(up) v(dnb) v(vg) v(vin)} 7000 0 700e-9 [list \
        "(\$x > 50e-9 && \$x < 360e-9) ? $up : ((\$x > 400e-9) ? $dn : 0.0)" 0 1.8 0.9 1.8]
}
pump_wave [file join $scratch cp.txt] -10e-6 11e-6
lassign [model::pump_currents [model::read_table [file join $scratch cp.txt]]] i_up i_dn
near "pump: sink" $i_up 10e-6 1e-12
near "pump: source" $i_dn 11e-6 1e-12
pump_wave [file join $scratch cp_swapped.txt] 11e-6 -10e-6
fails "pump: swapped" {model::pump_currents [model::read_table [file join $scratch cp_swapped.txt]]} "*does not sink*"

# PASS TABLE
# I = 0.05 (VSG - 0.4)^2 (1 + 0.2 VSD) above 0.4 V, swept as ngspice does:
# VSG inner, VSD outer
proc pass_sweep {path vsds skip flip} {
    set f [open $path w]
    puts $f " v-sweep  vsg  vsd  ipass"
    foreach d $vsds {
        foreach g {0.0 0.4 0.6 0.8 1.0 1.2} {
            if {[list $g $d] eq $skip} continue
            set i [expr {$flip * 0.05 * max(0.0, $g - 0.4) ** 2 * (1 + 0.2 * $d)}]
            puts $f [format " %.12e  %.12e  %.12e  %.12e" $g $g $d $i]
        }
        puts $f ""
    }
    close $f
}
pass_sweep [file join $scratch pass.txt] {0.3 0.6 0.9} {} 1
set pass [model::pass_table [model::read_table [file join $scratch pass.txt]]]
same "pass: VSG grid" [dict get $pass vsg] {0.0 0.4 0.6 0.8 1.0 1.2}
same "pass: VSD grid" [dict get $pass vsd] {0.3 0.6 0.9}
# row by row: VSG 1.0 (row 4), VSD 0.6 (column 1)
near "pass: row by row" [lindex [dict get $pass ipass] [expr {4 * 3 + 1}]] [expr {0.05 * 0.36 * 1.12}] 1e-12
near "pass: between VSD columns" [lindex [model::current_at_vsd $pass 0.75] 5] [expr {0.05 * 0.64 * 1.15}] 1e-12
# 2 mA at VSD 0.6: on the grid between VSG 0.6 (2.24 mA) and 0.4 (0), linear
near "pass: VSG for a current" [model::vsg_for $pass 0.6 2e-3] [expr {0.4 + 0.2 * 2e-3 / (0.05 * 0.04 * 1.12)}] 1e-9
fails "pass: current out of reach" {model::vsg_for $pass 0.6 1.0} "*never carries*"
fails "pass: VSD outside the table" {model::vsg_for $pass 1.5 1e-3} "*outside*"
pass_sweep [file join $scratch pass_hole.txt] {0.3 0.6 0.9} {0.8 0.6} 1
fails "pass: a point missing" {model::pass_table [model::read_table [file join $scratch pass_hole.txt]]} "*not a full grid*"
pass_sweep [file join $scratch pass_twice.txt] {0.3 0.6 0.6} {} 1
fails "pass: a point twice" {model::pass_table [model::read_table [file join $scratch pass_twice.txt]]} "*twice*"
pass_sweep [file join $scratch pass_flip.txt] {0.3 0.6 0.9} {} -1
fails "pass: current of the wrong sign" {model::pass_table [model::read_table [file join $scratch pass_flip.txt]]} "*does not rise with VSG*"

# GATE CAPACITANCE
# C_GD rises 1 pF a volt from 8 pF, C_GG is 10 pF plus 2 pF a volt; at VSD 0.6
# the table carries 1 mA at VSG 0.4 + 0.2 / 2.24
set vsg [dict get $pass vsg]
set caps [list $vsg [lmap g $vsg {expr {10e-12 + 2e-12 * $g}}] [lmap g $vsg {expr {8e-12 + 1e-12 * $g}}]]
lassign [model::gate_capacitance $pass $caps 0.6] cc cgate
set g1 [expr {0.4 + 0.2 / 2.24}]
near "gate: Cc at 1 mA" $cc [expr {8e-12 + 1e-12 * $g1}] 1e-18
near "gate: C_gate at VSG 0" [lindex $cgate 0] [expr {10e-12 - $cc}] 1e-18
near "gate: C_gate at VSG 1.2" [lindex $cgate end] [expr {12.4e-12 - $cc}] 1e-18
fails "gate: one point short" {model::gate_capacitance $pass [lmap c $caps {lrange $c 1 end}] 0.6} "*5 capacitance points for 6*"
fails "gate: Cc above the gate" {model::gate_capacitance $pass [list $vsg [lindex $caps 2] [lindex $caps 1]] 0.6} "*not above Cc*"
lassign [model::cap_lines [slurp [case cap_lines.txt]]] v gg gd
same "cap lines: VSG" $v {0 0.01 0.02}
near "cap lines: C_GD" [lindex $gd 2] 8.4e-12 1e-20
fails "cap lines: garbled" {model::cap_lines [slurp [case cap_garbled.txt]]} "*not three numbers*"

# PARAMETER FILES

set small [model::read_params [case params_small.txt]]
same "params: corner" [dict get $small corner] tt
near "params: k_pre, with a comment" [dict get $small k_pre] 0.62 0
near "params: v_os keeps its sign" [dict get $small v_os] -0.0003 0
same "params: vsg grid" [dict get $small vsg] {0.4 0.8 1.2}
same "params: ipass" [llength [dict get $small ipass]] 6
set copy [file join $scratch params_copy.txt]
model::write_params $copy $small {"written by the model bench's tests"}
set back [model::read_params $copy]
foreach key $model::keys {
    same "params: $key read back" [dict get $back $key] [dict get $small $key]
}
same "params: header" [lindex [split [slurp $copy] \n] 0] "# written by the model bench's tests"
fails "params: writer, key missing" {model::write_params $copy [dict remove $small cgate] {}} "*'cgate' is missing*"
fails "params: writer, unknown key" {model::write_params $copy [dict replace $small fclk 1e7] {}} "*'fclk' is no parameter*"
fails "params: missing file" {model::read_params [case nowhere.txt]} "*no parameter file*"
fails "params: missing key" {model::read_params [case params_missing_key.txt]} "*key 'cc' is missing*"
fails "params: repeated key" {model::read_params [case params_repeated_key.txt]} "*key 'k_pre' repeated*"
fails "params: unknown key" {model::read_params [case params_unknown_key.txt]} "*unknown key 'fclk'*"
fails "params: garbled number" {model::read_params [case params_garbled.txt]} "*key 't_first'*no number*"
fails "params: vsg count" {model::read_params [case params_vsg_count.txt]} "*key 'vsg' counts 4*"
fails "params: vsd order" {model::read_params [case params_vsd_order.txt]} "*key 'vsd' does not increase*"
fails "params: ipass count" {model::read_params [case params_ipass_count.txt]} "*key 'ipass' holds 5 values*"
fails "params: cgate count" {model::read_params [case params_cgate_count.txt]} "*key 'cgate' holds 2 values*"
fails "params: corner of two words" {model::read_params [case params_corner_words.txt]} "*key 'corner'*"
fails "params: two values" {model::read_params [case params_two_values.txt]} "*key 'vin' holds 2 values*"

# MODEL OUTPUT

set got [model::model_figures [slurp [case model_out.txt]] {fc_hz pm_deg}]
near "model: crossover" [dict get $got fc_hz] 412345.6 1e-6
near "model: margin" [dict get $got pm_deg] 63.25 1e-9
fails "model: margin missing" {model::model_figures [slurp [case model_out_missing.txt]] {fc_hz pm_deg}} "*no line 'pm_deg = number'*"
fails "model: margin nan" {model::model_figures [slurp [case model_out_nan.txt]] {fc_hz pm_deg}} "*not a number*"
fails "model: margin twice" {model::model_figures [slurp [case model_out_twice.txt]] {fc_hz pm_deg}} "*twice*"
fails "model: error line" {model::model_figures [slurp [case model_out_error.txt]] {fc_hz pm_deg}} "*the model reported*"

# STEP BENCH: THE WORST OF EIGHT PHASES, WHEREVER IT FALLS

foreach {file phase value} {step_out.txt 37p5 221.75 step_out_first.txt 0 231.0 step_out_last.txt 87p5 240.5} {
    lassign [model::step_figures [slurp [case $file]]] phases worst
    same "step, $file: phase of the worst" [lindex $worst 0] $phase
    near "step, $file: worst" [lindex $worst 1] $value 1e-9
    same "step, $file: eight phases" [llength $phases] 16
}
fails "step: worst not the worst of the phases" {model::step_figures [slurp [case step_out_wrong.txt]]} "*not the worst of its phases*"
fails "step: a phase missing" {model::step_figures [slurp [case step_out_missing.txt]]} "*undershoot_at50ns_mv*"

# WORST, BOTH ORDERS

same "worst: last" [model::worst {p0 180 p1 210.5 p2 199}] {p1 210.5}
same "worst: first" [model::worst {p2 199 p1 210.5 p0 180}] {p1 210.5}
same "worst: tie keeps the first" [model::worst {p0 5 p1 5}] {p0 5}
fails "worst: garbled" {model::worst {p0 5 p1 x}} "*not a number*"

# NETLIST AND NAMES

same "netlist: drawn cells" [model::netlist_origin [case cells.spice]] \
    "revdtc_pre and revdtc_vdtc from their extracted layouts, the other cells as schematics"
same "tag" [model::tag 1.0] vref1p0
same "tag, two digits" [model::tag 1.3] vref1p3
fails "figure: not a number" {model::figure x_mv nan} "*not a number*"

# THE BENCH OUTSIDE SIGNOFF
set saved [array get env SIGNOFF_*]
foreach name [array names env SIGNOFF_*] {unset env($name)}
fails "bench: no run folder" {model::main {}} "*SIGNOFF_DIR is unset*"
fails "bench: unknown argument" {model::main {--fast}} "*unknown argument '--fast'*"
array set env $saved

puts "model_bench: $passed passed, $failed failed"
exit [expr {$failed > 0}]
