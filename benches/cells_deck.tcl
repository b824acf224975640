# The startup deck with the logic's transistor-level cells in place of the co-simulated logic:
# tclsh benches/cells_deck.tcl benches/startup.sp DECK
lassign $argv source deck

set handle [open $source]
set text [read $handle]
close $handle

set cosim {.include $ROOT/build/logic/cal_sar_cosim.spice}
set cells {.include $ROOT/build/logic/cal_sar.spice}

# The same 5 ns clock edges, each written as four 1.25 ns pieces with a corner 20 ns before
# it, so that every edge is reached by a short step: after a long quiet step into an edge the
# kit's flops lost or repeated counts, and with a plain pulse ngspice crossed an edge in
# 1.5 ns steps while the clock buffer switched inside one of them.
set pulse {VCLK clk_source 0 pulse(0 {vdd} {tramp + 250n} 5n 5n 495n 1u)}
set pieces {VCLK clk_source 0 pwl(0 0 {tramp + 230n} 0
+ {tramp + 250n} 0 {tramp + 251.25n} {vdd * 0.25} {tramp + 252.5n} {vdd * 0.5} {tramp + 253.75n} {vdd * 0.75} {tramp + 255n} {vdd}
+ {tramp + 730n} {vdd}
+ {tramp + 750n} {vdd} {tramp + 751.25n} {vdd * 0.75} {tramp + 752.5n} {vdd * 0.5} {tramp + 753.75n} {vdd * 0.25} {tramp + 755n} 0
+ {tramp + 1230n} 0 {tramp + 1250n} 0) r={tramp + 250n}}

foreach {old new} [list $cosim $cells $pulse $pieces] {
    if {[llength [regexp -all -inline -line "^[regsub -all {[][{}()$.*+?^\\]} $old {\\&}]$" $text]] != 1} {
        puts stderr "cells_deck: $source has no single line \"$old\""
        exit 1
    }
    set text [string map [list $old $new] $text]
}

set lines [split $text \n]
set lines [lreplace $lines 0 0 "* startup_cells: written by benches/cells_deck.tcl from $source, with the logic's transistor-level cells"]
set handle [open $deck w]
puts -nonewline $handle [join $lines \n]
close $handle
