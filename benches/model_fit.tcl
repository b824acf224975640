# Model parameters and check points from the model bench's transistor points
# tclsh benches/model_fit.tcl TRANSISTORS SUPPLY PARAMETERS CHECKS
if {[llength $argv] != 4} {
    puts stderr "usage: model_fit.tcl TRANSISTORS SUPPLY PARAMETERS CHECKS"
    exit 1
}
lassign $argv log supply parameter_file check_file

set kelvin 273.15
set t_nominal 27.0
set fit_temps {-40.0 27.0 60.0 125.0}
set core_temps {-40.0 27.0 125.0}
set offset 0.012
set gain_probe 0.003
set line_supplies {1.62 1.98}

# A word as a number, or "nonfinite" for inf and nan. Only decimal forms are taken, because
# Tcl's own number syntax also takes hexadecimal and octal.
proc number {word} {
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $word]} {
        return nonfinite
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
            || [scan $word %g%s value extra] != 1} {
        error "not a number"
    }
    if {$value in {Inf -Inf}} {
        return nonfinite
    }
    return $value
}

# nearest integer, halves to even
proc nearest {value} {
    set result [expr {round($value)}]
    if {abs($value - floor($value)) == 0.5 && $result % 2 != 0} {
        incr result [expr {$value < $result ? -1 : 1}]
    }
    return $result
}

proc read_points {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    set searches {}
    set nonfinite ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match #* [lindex $words 0]]} {
            continue
        }
        set kind [lindex $words 0]
        if {$kind eq "false_points"} {
            continue
        }
        if {!($kind eq "point" && [llength $words] == 11) && !($kind eq "search" && [llength $words] == 6)} {
            error "unreadable line: [string trim $line]"
        }
        set start [expr {$kind eq "point" ? 3 : 2}]
        set values {}
        foreach word [lrange $words $start end] {
            if {[catch {number $word} value]} {
                error "unreadable line: [string trim $line]"
            }
            lappend values $value
        }
        if {[lindex $values 3] eq "nonfinite"} {
            error "unreadable line: [string trim $line]"
        }
        if {"nonfinite" in $values && $nonfinite eq ""} {
            set nonfinite [string trim $line]
        }
        if {$kind eq "point"} {
            lassign $values temp vdd vos code vref res og gh
            lappend points [dict create tag [lindex $words 1] mode [lindex $words 2] temp $temp vdd $vdd \
                vos $vos code [nearest $code] vref $vref res $res og $og gh $gh]
        } else {
            lassign $values temp vdd vos code
            lappend searches [dict create tag [lindex $words 1] temp $temp vdd $vdd vos $vos code [nearest $code]]
        }
    }
    if {$nonfinite ne ""} {
        error "a value is not finite: $nonfinite"
    }
    return [list $points $searches]
}

# The one point with these fields, numbers matched within 1e-6
proc one {points args} {
    set found {}
    foreach point $points {
        set match 1
        foreach {key wanted} $args {
            set value [dict get $point $key]
            if {$key in {temp vdd vos} ? abs($value - $wanted) >= 1e-6 : $value ne $wanted} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend found $point
        }
    }
    if {[llength $found] != 1} {
        error "expected one point with {$args}, found [llength $found]"
    }
    return [lindex $found 0]
}

proc tln {temp t0} {
    set t [expr {$temp + $::kelvin}]
    set t0 [expr {$t0 + $::kelvin}]
    return [expr {$t * log($t / $t0) - ($t - $t0)}]
}

# Gaussian elimination with partial pivoting on a small square system
proc solve {rows values} {
    set size [llength $rows]
    set matrix {}
    foreach row $rows value $values {
        set line {}
        foreach element $row {
            lappend line [expr {double($element)}]
        }
        lappend matrix [lappend line [expr {double($value)}]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            error "the fit temperatures give a singular system"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum 0
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum + [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {([lindex $matrix $row $size] - $sum) / [lindex $matrix $row $row]}]
    }
    return $result
}

# "-40" as m40, for figure names
proc temp_name {temp} {
    string map {- m} [format %g $temp]
}

proc fit {points searches supply} {
    global t_nominal fit_temps core_temps offset gain_probe line_supplies
    set high [one $points tag high temp $t_nominal vdd $supply mode run]
    set probe [one $points tag gain temp $t_nominal vdd $supply mode run]

    # The applied offset moves the amplifier's input by scale times itself and VREF by
    # offset_gain times itself. Residuals below are in applied volts.
    if {[dict get $probe code] != [dict get $high code]} {
        error "the gain probe is not at the high point's code"
    }
    set scale [expr {([dict get $probe res] - [dict get $high res]) / $gain_probe}]
    if {!(0.5 < $scale && $scale < 1.5)} {
        error "the applied offset moves the amplifier's input by [format %.3f $scale] times itself"
    }
    set gain [expr {([dict get $probe vref] - [dict get $high vref]) / $gain_probe}]

    # code_zero and the step at the nominal temperature from the parts with -12 and +12 mV
    set high [one $points tag high temp $t_nominal vdd $supply]
    set low [one $points tag low temp $t_nominal vdd $supply]
    if {[dict get $high code] == [dict get $low code]} {
        error "the high and low points share a code"
    }
    set step [expr {(([dict get $high res] - [dict get $low res]) / $scale + 2 * $offset)
        / ([dict get $high code] - [dict get $low code])}]
    if {$step <= 0} {
        error "the trim step is [format %g $step] V"
    }
    set code_zero [expr {[dict get $high code] - ([dict get $high res] / $scale + $offset) / $step}]

    # at each fit temperature the -12 mV part gives the step over its distance from code_zero
    set steps [dict create]
    set cores [dict create]
    foreach temp $fit_temps {
        set high [one $points tag high temp $temp vdd $supply]
        dict set steps $temp [expr {([dict get $high res] / $scale + $offset) / ([dict get $high code] - $code_zero)}]
        dict set cores $temp [expr {[dict get $high vref] - $gain * [dict get $high res] / $scale}]
    }

    set rows {}
    set values {}
    foreach temp $core_temps {
        lappend rows [list 1.0 [expr {$temp - $t_nominal}] [tln $temp $t_nominal]]
        lappend values [dict get $cores $temp]
    }
    lassign [solve $rows $values] vref_nominal slope curvature

    set rows {}
    set values {}
    foreach temp $fit_temps {
        set row {}
        for {set power 0} {$power < 4} {incr power} {
            lappend row [expr {($temp - $t_nominal) ** $power}]
        }
        lappend rows $row
        lappend values [dict get $steps $temp]
    }
    lassign [solve $rows $values] step_nominal tilt bend twist
    set step_slope [expr {$tilt / $step_nominal}]
    set step_curvature [expr {$bend / $step_nominal}]
    set step_cubic [expr {$twist / $step_nominal}]

    # code_zero held inside the interval that the CAL-mode search with no offset allows:
    # trials below code_zero are kept
    set found {}
    foreach search $searches {
        if {[dict get $search tag] eq "nominal"} {
            lappend found $search
        }
    }
    if {[llength $found] != 1} {
        error "expected one search with no offset at the nominal temperature"
    }
    set searched [dict get [lindex $found 0] code]
    set low_end [expr {$searched + 1e-3}]
    set high_end [expr {$searched + 1.0}]
    set moved [expr {min(max($code_zero, $low_end), $high_end) - $code_zero}]
    set code_zero [expr {$code_zero + $moved}]

    set line_cores {}
    foreach level $line_supplies {
        set tag [expr {abs($level - $supply) > 1e-6 ? "line" : "high"}]
        set point [one $points tag $tag temp $t_nominal vdd $level]
        lappend line_cores [expr {[dict get $point vref] - $gain * [dict get $point res] / $scale}]
    }
    set line [expr {([lindex $line_cores 1] - [lindex $line_cores 0])
        / ([lindex $line_supplies 1] - [lindex $line_supplies 0])}]

    set held ""
    foreach point $points {
        if {[dict get $point mode] eq "cal" && abs([dict get $point temp] - $t_nominal) < 1e-6} {
            set held $point
            break
        }
    }
    if {$held eq ""} {
        error "no CAL-mode point at the nominal temperature"
    }
    set held_error [expr {[dict get $held vref] / [dict get $cores $t_nominal] - 1}]

    set parameters [dict create t_nominal $t_nominal vdd_nominal $supply vref_nominal $vref_nominal \
        slope $slope curvature $curvature line $line offset_gain $gain step_nominal $step_nominal \
        step_slope $step_slope step_curvature $step_curvature step_cubic $step_cubic \
        code_zero $code_zero held_error $held_error]
    set figures [dict create input_scale $scale code_zero_moved $moved searched_code $searched]
    dict for {temp value} $steps {
        dict set figures step_uv_[temp_name $temp] [expr {1e6 * $value}]
    }
    dict for {temp value} $cores {
        dict set figures core_mv_[temp_name $temp] [expr {1e3 * $value}]
    }
    return [list $parameters $figures]
}

proc checks {points searches} {
    set rows {}
    foreach search $searches {
        if {[dict get $search tag] ne "check"} {
            continue
        }
        set run [one $points tag check mode run temp [dict get $search temp] vos [dict get $search vos]]
        if {[dict get $run code] != [dict get $search code]} {
            error "a check point's run is not at its search's code"
        }
        if {[lsearch -exact -real $::fit_temps [dict get $search temp]] >= 0} {
            error "a check point at [dict get $search temp] C, a fit temperature"
        }
        lappend rows [list [dict get $search temp] [dict get $search vdd] [dict get $search vos] \
            [dict get $search code] [dict get $run vref]]
    }
    if {[llength $rows] == 0} {
        error "no check points"
    }
    return $rows
}

if {[catch {
    if {[catch {number $supply} supply] || $supply eq "nonfinite"} {
        error "the supply is not a number ([lindex $argv 1])"
    }
    lassign [read_points $log] points searches
    lassign [fit $points $searches $supply] parameters figures
    set rows [checks $points $searches]
} message]} {
    puts stderr "model fit: $message"
    exit 1
}

if {[catch {
    set handle [open $parameter_file w]
    dict for {name value} $parameters {
        puts $handle [format "%s %.9g" $name $value]
    }
    close $handle
    set handle [open $check_file w]
    foreach row $rows {
        puts $handle [format "%g %g %g %d %.9g" {*}$row]
    }
    close $handle
} message]} {
    puts stderr "model fit: $message"
    exit 1
}
dict for {name value} [dict merge $parameters $figures] {
    puts [format "%s = %.6g" $name $value]
}
