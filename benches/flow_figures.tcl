# Figures of the flow run: tclsh flow_figures.tcl ROUTE_LOG SLACK_REPORT FINAL_NETLIST RTL
lassign $argv route_log slack_report final_netlist rtl

proc fail {message} {
    puts stderr "flow_figures: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# routing and antenna violations, the last count of each in the detailed-routing log
set route [read_text $route_log]
set drc [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)\.} $route]
set antenna [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations\.} $route]
if {[llength $drc] == 0} { fail "no violation count in $route_log" }
if {[llength $antenna] == 0} { fail "no antenna check in $route_log" }
set violations [expr {[lindex $drc end] + [lindex $antenna end]}]

# worst slack of each check over both corners
# Every line between a corner header and the next must be a header, a rule or a group's
# slack, and each corner and check must have at least one group.
set blocks {}
set key ""
set complete 0
foreach line [split [read_text $slack_report] "\n"] {
    set line [string trim $line]
    if {[regexp {^corner (slow|fast) (setup|hold)$} $line -> corner check]} {
        set key "$corner $check"
        if {[dict exists $blocks $key]} { fail "$key twice in $slack_report" }
        dict set blocks $key {}
    } elseif {$line eq "end of slack report"} {
        set complete 1
    } elseif {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
        continue
    } elseif {$key ne "" && [regexp {^\S+\s+(-?\d+(\.\d+)?)$} $line -> slack]} {
        dict lappend blocks $key $slack
    } elseif {$key ne ""} {
        fail "unread line in $slack_report: $line"
    }
}
if {!$complete} { fail "$slack_report ends early" }
foreach check {setup hold} {
    set worst {}
    foreach corner {slow fast} {
        if {![dict exists $blocks "$corner $check"] || [llength [dict get $blocks "$corner $check"]] == 0} {
            fail "no $check slack at the $corner corner in $slack_report"
        }
        foreach slack [dict get $blocks "$corner $check"] {
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
    }
    set slack_ns($check) $worst
}

# kit cells that the RTL places by hand, under the same names and masters
set rtl_text [read_text $rtl]
set netlist [read_text $final_netlist]
foreach name {clock_buffer logic_clock_gate comparator_clock_gate gate_clock_invert} {
    if {![regexp -line "^\\s*(sky130_fd_sc_hd__\\w+)\\s+$name\\s*\\(" $rtl_text -> master]} {
        fail "$name is not a kit cell in $rtl"
    }
    if {![regexp -line "^\\s*(sky130_fd_sc_hd__\\w+)\\s+\\\\?$name\\s*\\(" $netlist -> final_master]} {
        fail "$name is missing from $final_netlist"
    }
    if {$final_master ne $master} {
        fail "$name is $final_master in $final_netlist, $master in $rtl"
    }
}

# cells of the routed netlist, which holds no fill or tap cells
set cells [llength [regexp -all -inline -line {^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(} $netlist]]
if {$cells == 0} { fail "no cells in $final_netlist" }

puts "violations = $violations"
puts "setup_slack_ns = $slack_ns(setup)"
puts "hold_slack_ns = $slack_ns(hold)"
puts "cells = $cells"
