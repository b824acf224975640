# Co-simulation view of cal_sar: the synthesised kit-cell netlist in Icarus through
# ngspice's d_cosim, with supply-following bridges.
# tclsh flow/cosim.tcl NETLIST.v LIBERTY VVP_PATH WRAPPER.v BRIDGE.spice
lassign $argv netlist liberty vvp_path wrapper_file bridge_file

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set verilog [slurp $netlist]

# ports in the module's order
if {![regexp {module\s+(\w+)\s*\(([^)]*)\);} $verilog -> module port_list]} {
    error "no module header in $netlist"
}
set ports [regexp -all -inline {\w+} $port_list]
set inputs {}
set outputs {}
foreach port $ports {
    if {[regexp "\n\\s*input\\s+$port;" $verilog]} {
        lappend inputs $port
    } elseif {[regexp "\n\\s*output\\s+$port;" $verilog]} {
        lappend outputs $port
    } else {
        error "port $port of $module is neither a scalar input nor a scalar output"
    }
}

# input load: the Liberty capacitance of every cell pin on each input net
set lib [slurp $liberty]
proc pin_capacitance {cell pin} {
    global lib
    set start [string first "cell (\"$cell\")" $lib]
    if {$start < 0} {
        error "no cell $cell in the Liberty file"
    }
    set pin_start [string first "pin (\"$pin\")" $lib $start]
    set next_cell [string first "cell (\"" $lib [expr {$start + 1}]]
    if {$pin_start < 0 || ($next_cell > 0 && $pin_start > $next_cell)} {
        error "no pin $pin of $cell in the Liberty file"
    }
    if {![regexp -start $pin_start {capacitance : ([0-9.eE+-]+);} $lib -> farads]} {
        error "no capacitance for $cell/$pin"
    }
    return $farads
}

set load [dict create]
foreach port $inputs {
    dict set load $port 0.0
}
foreach {-> cell connections} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+\S+\s*\(([^;]*)\);} $verilog] {
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $connections] {
        set net [string trim $net]
        if {[dict exists $load $net]} {
            dict set load $net [expr {[dict get $load $net] + [pin_capacitance $cell $pin]}]
        }
    }
}
dict for {port farads} $load {
    if {$farads == 0} {
        error "input $port drives no cell pin"
    }
}

# wrapper: a timescale and the same ports, for d_cosim
set wrapper "// Written by flow/cosim.tcl from $netlist for the co-simulation, not edited by hand.\n"
append wrapper "`timescale 1ns / 1ps\n\n"
append wrapper "module ${module}_cosim ([join $ports {, }]);\n"
foreach port $inputs {
    append wrapper "    input $port;\n"
}
foreach port $outputs {
    append wrapper "    output $port;\n"
}
append wrapper "\n    $module netlist ("
set connections {}
foreach port $ports {
    lappend connections "\n        .$port\($port\)"
}
append wrapper [join $connections ,] "\n    );\nendmodule\n"
spit $wrapper_file $wrapper

# bridge subcircuit, with the transistor netlist's name and port order
set levels {}
set digital_in {}
foreach port $inputs {
    lappend levels ${port}_level
    lappend digital_in ${port}_d
}
set digital_out {}
set scaled {}
foreach port $outputs {
    lappend digital_out ${port}_d
    lappend scaled ${port}_level
}

set spice "* $module co-simulated: written by flow/cosim.tcl from $netlist, not edited by hand\n"
append spice ".subckt $module VPWR VGND [join $ports]\n\n"

append spice "* inputs: the cells' pin capacitance (Liberty, tt), then the level as a share of the\n"
append spice "* supply, so that the threshold at half the supply holds during the ramp\n"
foreach port $inputs {
    append spice [format "Cin_%s %s VGND %.4gf\n" $port $port [expr {[dict get $load $port] * 1000}]]
    append spice "Bin_$port ${port}_level 0 V = V($port,VGND) / max(V(VPWR,VGND), 0.2)\n"
}
append spice "Ain \[[join $levels]\] \[[join $digital_in]\] ${module}_in\n"
append spice ".model ${module}_in adc_bridge in_low=0.5 in_high=0.5\n\n"

append spice "* the kit-cell netlist in Icarus, unit delays\n"
append spice "Alogic \[[join $digital_in]\] \[[join $digital_out]\] ${module}_logic\n"
append spice ".model ${module}_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp_path\"\]\n\n"

append spice "* outputs: 0 to 1 scaled by the supply, through about a _1 cell's output resistance\n"
append spice "* (3.3 and 6.1 kOhm from the slopes of dfrtp_1's Q transition tables at tt)\n"
append spice "Aout \[[join $digital_out]\] \[[join $scaled]\] ${module}_out\n"
append spice ".model ${module}_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n\n"
foreach port $outputs {
    append spice "Bout_$port ${port}_drive VGND V = V(${port}_level) * V(VPWR,VGND)\n"
    append spice "Rout_$port ${port}_drive $port 4.7k\n"
}
append spice ".ends $module\n"
spit $bridge_file $spice
