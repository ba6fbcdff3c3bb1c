# The model alone at chip level: compiles and runs model/tb_chip.sv with Icarus Verilog.
#   tclsh model/run_chip.tcl [PARAMS]
# PARAMS is a parameter file of the model, by default model/params/tt.txt, which the model bench
# writes from the block decks at tt (`make model-params`).
# Prints each figure beside its limit and exits non-zero on a miss, on an unknown (x or NaN)
# output, or when the run does not finish. Scratch: build/model/.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh model/run_chip.tcl \[PARAMS\]"
    exit 2
}
if {[llength $argv] == 1} {
    set params [lindex $argv 0]
    if {![file exists $params]} {
        puts stderr "run_chip: no parameter file $params"
        exit 1
    }
} else {
    set params model/params/tt.txt
    if {![file exists $params]} {
        puts stderr "run_chip: no parameter file $params (make model-params writes it)"
        exit 1
    }
}

set build [file join build model]
file mkdir $build
set vvp [file join $build tb_chip.vvp]
if {[catch {exec iverilog -g2012 -o $vvp model/revdtc_meas.sv model/revdtc.sv model/tb_chip.sv 2>@1} msg]} {
    puts stderr "run_chip: compile failed: $msg"
    exit 1
}

set rc 0
if {[catch {exec vvp -n $vvp +params=$params 2>@1} out opts]} {
    set rc 1
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} { set rc [lindex $code 2] }
}
regsub {\n?child process exited abnormally$} $out "" out
puts $out
# the bench's own verdict must be there, and agree with its exit
if {$rc == 0 && [regexp -line {^tb_chip: PASS$} $out]} {
    exit 0
}
if {$rc == 0} {
    puts stderr "run_chip: the bench ended without its verdict"
}
exit 1
