# Figures of two sets of signoff runs side by side:
# tclsh benches/compare_runs.tcl [-by sample] [-within N] DIR_A DIR_B FIGURE ...
#
# Each DIR holds one folder a run, each with its run.log. Runs are paired by folder name,
# or with -by sample by their trailing sample_N. With -within N the script also counts the
# pairs whose first figure differs by at most N and fails when one does not.
set by name
set within ""
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -by { set by $value }
        -within { set within $value }
        default { puts stderr "compare_runs: unknown option $option"; exit 2 }
    }
}
if {[llength $argv] < 3} {
    puts stderr "usage: compare_runs.tcl \[-by sample\] \[-within N\] DIR_A DIR_B FIGURE ..."
    exit 2
}
set figures [lassign $argv dir_a dir_b]

# every "name = number" of a run's log, the last one of each name
proc read_figures {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$log: $name is not a number ($value)"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc runs {dir by} {
    set result [dict create]
    foreach folder [lsort [glob -nocomplain -type d [file join $dir *]]] {
        set name [file tail $folder]
        if {$by eq "sample"} {
            if {![regexp {sample_(\d+)$} $name -> key]} {
                continue
            }
        } else {
            set key $name
        }
        dict set result $key $folder
    }
    if {[dict size $result] == 0} {
        error "no runs in $dir"
    }
    return $result
}

set status 0
if {[catch {
    set runs_a [runs $dir_a $by]
    set runs_b [runs $dir_b $by]
} message]} {
    puts stderr "compare_runs: $message"
    exit 1
}
if {[lsort [dict keys $runs_a]] ne [lsort [dict keys $runs_b]]} {
    puts stderr "compare_runs: the runs differ: {[lsort [dict keys $runs_a]]} against {[lsort [dict keys $runs_b]]}"
    exit 1
}

puts [format "%-28s %-20s %14s %14s %14s" run figure [file tail $dir_a] [file tail $dir_b] difference]
set pairs 0
set close 0
foreach key [lsort -dictionary [dict keys $runs_a]] {
    if {[catch {
        set values_a [read_figures [file join [dict get $runs_a $key] run.log]]
        set values_b [read_figures [file join [dict get $runs_b $key] run.log]]
    } message]} {
        puts stderr "compare_runs: $message"
        exit 1
    }
    set first 1
    foreach figure $figures {
        if {![dict exists $values_a $figure] || ![dict exists $values_b $figure]} {
            puts stderr "compare_runs: $key has no $figure in both runs"
            exit 1
        }
        set a [dict get $values_a $figure]
        set b [dict get $values_b $figure]
        puts [format "%-28s %-20s %14.6g %14.6g %14.6g" $key $figure $a $b [expr {$b - $a}]]
        if {$first && $within ne ""} {
            incr pairs
            if {abs($b - $a) <= $within} {
                incr close
            } else {
                set status 1
            }
        }
        set first 0
    }
}
if {$within ne ""} {
    puts "pairs_within = $close"
    puts "pairs = $pairs"
}
exit $status
