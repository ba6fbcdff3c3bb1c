namespace eval mc {}

proc mc::read_lines {path} {
    if {![file readable $path]} {
        error "mc: no file $path"
    }
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    return $lines
}

# The one figure a post.log prints under name.
proc mc::figure_in {path name} {
    set found {}
    foreach line [read_lines $path] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "mc: $path prints $name as '$value', no number"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "mc: $path prints $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Samples of row in a run folder: a dict corner -> list of {sample signed_mv}.
# values.csv holds only the judged |VOUT - VREF| (err_mv); the sign comes from
# each sample's post.log (verr_signed_mv), and the two must agree. A run with
# --at names its place "CORNER NAME=VALUE sample N", its folder
# CORNER_NAME_VALUE_sample_N; the corner is then "CORNER NAME=VALUE".
proc mc::read_run {dir {row error} {bench error}} {
    set lines [read_lines [file join $dir spec values.csv]]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "mc: [file join $dir spec values.csv] has no 'row,where,value,unit,netlist' header"
    }
    set result {}
    set seen {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "mc: values.csv line '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields name where value unit
        if {$name ne $row} continue
        if {![regexp {^(\S+(?: [a-z][a-z0-9_]*=\S+)*) sample (\d+)$} $where -> corner sample]} {
            error "mc: values.csv row '$line' names no corner and sample"
        }
        if {![string is double -strict $value] || $unit ne "mV"} {
            error "mc: values.csv row '$line' holds no figure in mV"
        }
        if {[dict exists $seen "$corner $sample"]} {
            error "mc: $corner sample $sample is listed twice"
        }
        dict set seen "$corner $sample" 1
        set folder [string map {" " _ = _} $corner]_sample_$sample
        set log [file join $dir spec $bench $folder post.log]
        set signed [figure_in $log verr_signed_mv]
        if {abs(abs($signed) - $value) > 1e-4 * abs($value) + 1e-6} {
            error "mc: $corner sample $sample: verr_signed_mv $signed disagrees with err_mv $value"
        }
        dict lappend result $corner [list $sample $signed]
    }
    if {[dict size $result] == 0} {
        error "mc: values.csv has no row '$row'"
    }
    return $result
}

# {count mean sigma worst worst_sample} of a list of {sample value}; sigma
# with n - 1, worst the largest magnitude, the first on a tie.
proc mc::statistics {samples} {
    set n [llength $samples]
    if {$n < 2} {
        error "mc: a standard deviation needs two or more samples, got $n"
    }
    set sum 0.0
    set worst 0.0
    set where {}
    foreach pair $samples {
        lassign $pair sample value
        set sum [expr {$sum + $value}]
        if {$where eq "" || abs($value) > abs($worst)} {
            set worst $value
            set where $sample
        }
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach pair $samples {
        set squares [expr {$squares + ([lindex $pair 1] - $mean) ** 2}]
    }
    return [list $n $mean [expr {sqrt($squares / ($n - 1))}] $worst $where]
}

proc mc::table {run} {
    set lines [list \
        "| corner | samples | mean (mV) | standard deviation (mV) | worst sample (mV) | sample |" \
        "|---|---|---|---|---|---|"]
    dict for {corner samples} $run {
        lassign [statistics $samples] n mean sigma worst where
        lappend lines [format "| %s | %d | %+.2f | %.2f | %+.2f | %s |" $corner $n $mean $sigma $worst $where]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/mc.tcl RUN_FOLDER"
        exit 2
    }
    set dir [lindex $argv 0]
    if {[catch {mc::table [mc::read_run $dir]} table]} {
        puts stderr $table
        exit 1
    }
    set f [open [file join $dir mc.md] w]
    puts $f $table
    close $f
    puts $table
}
