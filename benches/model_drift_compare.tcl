# Drift runs of the transistors against the model's drift at the same trim code
# tclsh benches/model_drift_compare.tcl CODES RUN_FOLDER ...
if {[llength $argv] < 1} {
    puts stderr "usage: model_drift_compare.tcl CODES RUN_FOLDER ..."
    exit 1
}
set folders [lassign $argv codes_file]

proc fail {message} {
    puts stderr "model_drift_compare: $message"
    exit 1
}

# A decimal number within the range of a double. Only decimal forms are taken, because Tcl's
# own number syntax also takes hexadecimal and octal.
proc finite {word} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
        && [scan $word %g value] == 1 && $value ni {Inf -Inf}}
}

proc slurp {path} {
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        fail $message
    }
    return $text
}

# every run.log in a folder and below it, hidden folders left out
proc run_logs {folder} {
    set result [glob -nocomplain -type f -directory $folder run.log]
    foreach below [glob -nocomplain -type d -directory $folder *] {
        lappend result {*}[run_logs $below]
    }
    return $result
}

# Paths in natural order: digit runs compare as numbers, the rest by character code.
proc natural {a b} {
    set parts_a [regexp -all -inline {[0-9]+|[^0-9]+} $a]
    set parts_b [regexp -all -inline {[0-9]+|[^0-9]+} $b]
    foreach part_a $parts_a part_b $parts_b {
        if {$part_a eq $part_b} {
            continue
        }
        if {$part_a eq ""} {
            return -1
        }
        if {$part_b eq ""} {
            return 1
        }
        set digits_a [regexp {^[0-9]} $part_a]
        set digits_b [regexp {^[0-9]} $part_b]
        if {$digits_a && $digits_b} {
            set number_a [string trimleft $part_a 0]
            set number_b [string trimleft $part_b 0]
            set order [expr {[string length $number_a] - [string length $number_b]}]
            if {$order == 0} {
                set order [string compare $number_a $number_b]
            }
        } elseif {$digits_a != $digits_b} {
            set order [expr {$digits_a ? -1 : 1}]
        } else {
            set order [string compare $part_a $part_b]
        }
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

# the model's drift at each code
set model [dict create]
foreach line [split [slurp $codes_file] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 6 && [lindex $words 0] eq "code"} {
        lassign $words - code - - - drift
        if {![regexp {^[-+]?[0-9]+$} $code] || ![finite $drift]} {
            fail "unreadable line in $codes_file: [string trim $line]"
        }
        dict set model [scan $code %d] [scan $drift %g]
    }
}
set codes [lsort -integer [dict keys $model]]
set all {}
for {set code 0} {$code < 64} {incr code} {
    lappend all $code
}
if {$codes ne $all} {
    fail "$codes_file does not hold all 64 codes"
}

set logs {}
foreach folder $folders {
    lappend logs {*}[run_logs $folder]
}
set logs [lsort -command natural $logs]
if {[llength $logs] == 0} {
    fail "no drift runs found"
}

set rows {}
foreach log $logs {
    set found [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp {^\s*(trim_code|box_ppm)\s*=\s*(\S+)} $line -> name value]} {
            if {![finite $value]} {
                fail "$log: $name is not a number ($value)"
            }
            dict set found $name [scan $value %g]
        }
    }
    if {![dict exists $found trim_code] || ![dict exists $found box_ppm]} {
        fail "$log lacks trim_code or box_ppm"
    }

    # nearest code, halves to even
    set trim [dict get $found trim_code]
    set code [expr {round($trim)}]
    if {abs($trim - floor($trim)) == 0.5 && $code % 2 != 0} {
        incr code [expr {$trim < $code ? -1 : 1}]
    }
    if {![dict exists $model $code]} {
        fail "$log: trim_code $trim is not a code of the model"
    }
    lappend rows [list [file tail [file dirname $log]] $code [dict get $found box_ppm] [dict get $model $code]]
}

puts [format "%-32s %4s %12s %8s %10s" run code transistors model difference]
foreach row $rows {
    lassign $row run code measured predicted
    puts [format "%-32s %4d %12.2f %8.2f %10.2f" $run $code $measured $predicted [expr {$predicted - $measured}]]
}

# first of the rows with the highest transistor drift, the highest model drift and the widest gap
set worst [lindex $rows 0]
set widest [lindex $rows 0]
set worst_model [lindex $rows 0 3]
foreach row $rows {
    lassign $row run code measured predicted
    if {$measured > [lindex $worst 2]} {
        set worst $row
    }
    if {abs($predicted - $measured) > abs([lindex $widest 3] - [lindex $widest 2])} {
        set widest $row
    }
    set worst_model [expr {max($worst_model, $predicted)}]
}
puts [format "worst_transistor_ppm = %.2f" [lindex $worst 2]]
puts [format "worst_transistor_run = %s (code %d)" [lindex $worst 0] [lindex $worst 1]]
puts [format "worst_model_ppm = %.2f" $worst_model]
puts [format "largest_difference_ppm = %.2f" [expr {[lindex $widest 3] - [lindex $widest 2]}]]
puts [format "largest_difference_run = %s (code %d)" [lindex $widest 0] [lindex $widest 1]]

set differences {}
foreach row $rows {
    lappend differences [expr {[lindex $row 3] - [lindex $row 2]}]
}
set sum 0
foreach difference $differences {
    set sum [expr {$sum + $difference}]
}
set mean [expr {$sum / [llength $differences]}]
set sum 0
foreach difference $differences {
    set sum [expr {$sum + ($difference - $mean) ** 2}]
}
set sigma [expr {($sum / max([llength $differences] - 1, 1)) ** 0.5}]
puts [format "mean_difference_ppm = %.2f" $mean]
puts [format "sigma_difference_ppm = %.2f" $sigma]
