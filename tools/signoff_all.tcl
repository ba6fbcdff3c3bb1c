# The whole sign-off: signoff run on each configuration in signoff/, then the
# pending list. Fails when any run ends in SIGNOFF FAIL or ERROR, or ends with
# no verdict at all.
#
# The configurations run in batches, those of one batch at the same time, so
# that the short ones fill the cores that the long one leaves idle. A planted
# fault copies the project with its build folder, so core.toml, whose fault
# comes a minute in, runs alone first; revdtc.toml's fault comes last, long
# after loop.toml has finished. Every configuration in signoff/ must be in a
# batch.

set batches {
    {core}
    {pass cp bias top}
    {loop loadrange revdtc}
}

set start [clock seconds]
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts stderr "signoff_all: no configuration in signoff/"
    exit 1
}
set names [lmap config $configs {file rootname [file tail $config]}]
set placed [concat {*}$batches]
foreach name $names {
    if {$name ni $placed} {
        puts stderr "signoff_all: signoff/$name.toml is in no batch of tools/signoff_all.tcl"
        exit 1
    }
}
foreach name $placed {
    if {$name ni $names} {
        puts stderr "signoff_all: batch names signoff/$name.toml, which does not exist"
        exit 1
    }
}

file mkdir build
set bad 0

# copies a run's output into its log; at the end notes that the run is done
proc drain {name chan log} {
    global done
    puts -nonewline $log [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        catch {close $chan}
        close $log
        set done($name) [clock seconds]
    }
}

foreach batch $batches {
    # start every run of the batch, each into its own log
    array unset done
    set t0 [clock seconds]
    foreach name $batch {
        set path [file join build $name.signoff.log]
        set log [open $path w]
        set chan [open |[list signoff run signoff/$name.toml 2>@1] r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list drain $name $chan $log]
        puts "== signoff run signoff/$name.toml started (log $path)"
    }
    while {[array size done] < [llength $batch]} {
        vwait done
    }
    # then each log whole, in order, and its verdict
    foreach name $batch {
        set path [file join build $name.signoff.log]
        puts "\n== signoff run signoff/$name.toml ([expr {$done($name) - $t0}] s)"
        set f [open $path r]
        set text [string trim [read $f]]
        close $f
        puts $text
        set verdict [lindex [split $text \n] end]
        if {![regexp {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)} $verdict -> word]} {
            puts stderr "signoff_all: signoff/$name.toml ended with no verdict: '$verdict'"
            set bad 1
        } elseif {$word in {FAIL ERROR PARTIAL}} {
            set bad 1
        }
    }
}

puts "\n== signoff/pending"
if {[file readable signoff/pending]} {
    set f [open signoff/pending r]
    puts -nonewline [read $f]
    close $f
} else {
    puts "(none)"
}
puts [format "\nwhole sign-off wall time: %d s" [expr {[clock seconds] - $start}]]
exit $bad
