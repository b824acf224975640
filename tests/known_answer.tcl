# Runs a bench's own measurement code on a circuit with a known answer:
# tclsh tests/known_answer.tcl BENCH.sp CASE.cir
#
# The case supplies every element that the bench's control block names, built from
# ideal parts, plus lines of the form
#   * expect NAME VALUE TOLERANCE_PERCENT
#   * expect_failure
# The bench's .control block is copied unchanged, so the code under test is the
# code that signoff runs.
lassign $argv bench case

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set deck [slurp $bench]
if {![regexp {(?s)(\.control\n.*?\n\.endc)} $deck -> control]} {
    puts "FAIL $case: no .control block in $bench"
    exit 1
}
# signoff writes the project's root for $ROOT, so this run does the same
set control [string map [list {$ROOT} [file normalize .]] $control]
set circuit [slurp $case]

# "* from_bench NAME ..." copies those element lines of the bench, so that the
# stimulus under test is the bench's own
set copied {}
foreach line [split $circuit \n] {
    if {[regexp {^\* from_bench (.*)$} $line -> names]} {
        foreach name $names {
            set found 0
            foreach benchline [split $deck \n] {
                if {[string equal -nocase [lindex [split $benchline] 0] $name]} {
                    lappend copied $benchline
                    set found 1
                }
            }
            if {!$found} {
                puts "FAIL $case: the bench has no element $name"
                exit 1
            }
        }
    }
}
append circuit \n [join $copied \n] \n

set expected {}
set expect_failure 0
foreach line [split $circuit \n] {
    if {[regexp {^\* expect (\S+) (\S+) (\S+)} $line -> name value tolerance]} {
        lappend expected $name $value $tolerance
    } elseif {[regexp {^\* expect_failure} $line]} {
        set expect_failure 1
    }
}
if {!$expect_failure && [llength $expected] == 0} {
    puts "FAIL $case: the case states no expected figure"
    exit 1
}

set work [file join build tests [file rootname [file tail $case]]]
file mkdir $work
set run [file join $work run.sp]
set handle [open $run w]
puts $handle "* known-answer run of [file tail $bench] on [file tail $case]"
puts $handle $circuit
puts $handle $control
puts $handle ".end"
close $handle

set status [catch {exec ngspice -b $run 2>@1} output]
set handle [open [file join $work run.log] w]
puts $handle $output
close $handle

# every figure the control block echoes, as name = number
set figures [dict create]
set garbled 0
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (\S*)\s*$} $line -> name value]} {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        } else {
            set garbled 1
        }
    }
}
set errors [regexp -line {^\s*Error|Error:|failed!|aborted} $output]

if {$expect_failure} {
    if {$status != 0 || $errors || $garbled} {
        puts "PASS $case: the garbled input was refused"
        exit 0
    }
    puts "FAIL $case: a garbled input gave figures [dict keys $figures]"
    exit 1
}

if {$status != 0 || $errors || $garbled} {
    puts "FAIL $case: the run failed, see $work/run.log"
    exit 1
}
set failed 0
foreach {name value tolerance} $expected {
    if {![dict exists $figures $name]} {
        puts "FAIL $case: $name was not printed"
        set failed 1
        continue
    }
    set got [dict get $figures $name]
    set limit [expr {abs($value) * $tolerance / 100.0}]
    if {$limit == 0} { set limit 1e-12 }
    if {abs($got - $value) > $limit} {
        puts "FAIL $case: $name = $got, expected $value within $tolerance %"
        set failed 1
    } else {
        puts "pass $case: $name = $got (expected $value)"
    }
}
if {$failed} { exit 1 }
puts "PASS $case"
