# Writes a copy of ref_analog with the core gate G broken out for loop injection:
# tclsh benches/tian_copy.tcl spice/ref_analog.spice build/tian/ref_analog_tian.spice
# The amplifier's switch keeps G; the core and its start-up move to GC.
lassign $argv source target
set in [open $source]
set text [read $in]
close $in

set lines {}
set broken 0
foreach line [split $text \n] {
    if {[regexp {^\.subckt ref_analog (.*)$} $line -> ports]} {
        set line ".subckt ref_analog_tian $ports G GC"
    } elseif {[regexp {^\.ends ref_analog} $line]} {
        set line ".ends ref_analog_tian"
    } elseif {[regexp {^(Xcore|Xstart) VDD VSS G (.*)$} $line -> name rest]} {
        set line "$name VDD VSS GC $rest"
        incr broken
    }
    lappend lines $line
}
if {$broken != 2} {
    puts stderr "tian_copy: expected Xcore and Xstart on G, found $broken"
    exit 1
}

file mkdir [file dirname $target]
set out [open $target w]
puts $out "* Written by benches/tian_copy.tcl from $source; do not edit."
puts $out [join $lines \n]
close $out
