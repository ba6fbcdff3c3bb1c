# The whole sign-off: signoff run on each configuration in signoff/, then the
# pending list. Fails when any run ends in SIGNOFF FAIL or ERROR, or ends with
# no verdict at all.

set start [clock seconds]
set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts stderr "signoff_all: no configuration in signoff/"
    exit 1
}

set bad 0
foreach config $configs {
    puts "== signoff run $config"
    set log [file join build [file rootname [file tail $config]].signoff.log]
    file mkdir build
    set status [catch {exec signoff run $config |& tee $log >@ stdout} message]
    if {![file readable $log]} {
        puts stderr "signoff_all: signoff run did not start: $message"
        set bad 1
        continue
    }
    set f [open $log r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set verdict [lindex $lines end]
    if {![regexp {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)} $verdict -> word]} {
        puts stderr "signoff_all: $config ended with no verdict: '$verdict'"
        set bad 1
    } elseif {$word in {FAIL ERROR PARTIAL}} {
        set bad 1
    } elseif {$status && $word ni {PASS OPEN}} {
        set bad 1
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
