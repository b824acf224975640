# Checks the leaf netlists and the hand-written levels against the design rules:
# tclsh tests/netlist_rules.tcl FILE ...
# Every MOSFET has junction areas and perimeters, nothing is multiplied, the only
# resistor is the one res_xhigh_po unit, the only bipolar is the 3.4 um pnp unit,
# and no ideal source or controlled source sits inside a block. Capacitors are
# wire estimates (CW or Cw names) or the kit's MIM.
set failures 0
proc fail {file line why} {
    puts "FAIL $file: $why: $line"
    incr ::failures
}

foreach file $argv {
    set handle [open $file]
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n\+} $text { } text
    set devices 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} { continue }
        set name [lindex $line 0]
        incr devices
        switch -regexp -- [string toupper [string index $name 0]] {
            X {
                if {[regexp {sky130_fd_pr__[np]fet} $line]} {
                    foreach key {ad as pd ps} {
                        if {![regexp "\\m$key=" $line]} { fail $file $line "no $key" }
                    }
                } elseif {[regexp {sky130_fd_pr__res} $line]} {
                    if {![regexp {sky130_fd_pr__res_xhigh_po_5p73 L=80 } $line]} {
                        fail $file $line "not the resistor unit"
                    }
                } elseif {[regexp {sky130_fd_pr__pnp} $line]} {
                    if {![regexp {sky130_fd_pr__pnp_05v5_W3p40L3p40 } $line]} {
                        fail $file $line "not the pnp unit"
                    }
                }
                foreach {all key value} [regexp -all -inline {\m(m|mult|MF)=(\S+)} $line] {
                    if {$value ne "1"} { fail $file $line "$key=$value" }
                }
            }
            C {
                if {![regexp -nocase {^cw} $name]} { fail $file $line "capacitor that is no wire estimate" }
            }
            default {
                fail $file $line "ideal element in a block"
            }
        }
    }
    if {$devices == 0} { fail $file "" "no devices" }
}
if {$failures} {
    puts "FAIL netlist rules: $failures"
    exit 1
}
puts "PASS netlist rules: [llength $argv] files"
