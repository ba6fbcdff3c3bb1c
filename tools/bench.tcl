# One bench at one corner through signoff sim, with a clear error for an
# unknown bench or corner.

proc names_in {path section} {
    if {![file readable $path]} {
        puts stderr "bench: cannot read $path"
        exit 2
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set names {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            set inside [expr {$table eq $section}]
        } elseif {[regexp {^\s*\[} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/bench.tcl CONFIG BENCH CORNER"
    exit 2
}
lassign $argv config bench corner

set benches [names_in $config bench]
set corners [names_in [file join [file dirname $config] revdtc.limits.toml] corner]
if {$bench ni $benches} {
    puts stderr "bench: no bench '$bench'; the benches are: [join $benches {, }]"
    exit 2
}
if {$corner ni $corners} {
    puts stderr "bench: no corner '$corner'; the corners are: [join $corners {, }]"
    exit 2
}
exit [catch {exec signoff sim $config $bench --corner $corner >@ stdout 2>@ stderr}]
