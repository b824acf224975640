# Transistor-level netlist of cal_sar from the synthesised Verilog (openroad -exit flow/write_cdl.tcl)
set cell_root $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set output_dir build/logic
set port_order {VPWR VGND clk rst_n cmp trim5 trim4 trim3 trim2 trim1 trim0 cal hold cmp_clk done}

read_lef $cell_root/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cell_root/lef/sky130_fd_sc_hd.lef
read_liberty $cell_root/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $output_dir/cal_sar.v
link_design cal_sar

set block [ord::get_db_block]

# Supply nets as ports
foreach {name type} {VPWR POWER VGND GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    set bterm [odb::dbBTerm_create $net $name]
    $bterm setIoType INOUT
    $bterm setSigType $type
}

# Port order
# write_cdl lists ports in the block's terminal order, which link_design sorts by name.
# We rebuild the terminals in port_order. Freed slots are taken first by placeholders, so
# the real terminals are appended in order, and the result is checked below.
set terminals {}
foreach bterm [$block getBTerms] {
    lappend terminals [list [$bterm getName] [$bterm getNet] [$bterm getIoType] [$bterm getSigType]]
    odb::dbBTerm_destroy $bterm
}
set placeholder_net [odb::dbNet_create $block port_order_placeholder]
set placeholders {}
foreach terminal $terminals {
    lappend placeholders [odb::dbBTerm_create $placeholder_net placeholder_[llength $placeholders]]
}
foreach name $port_order {
    set index [lsearch -index 0 $terminals $name]
    if {$index < 0} {
        error "port $name missing from the netlist"
    }
    lassign [lindex $terminals $index] name net io_type sig_type
    set bterm [odb::dbBTerm_create $net $name]
    $bterm setIoType $io_type
    $bterm setSigType $sig_type
}
foreach bterm $placeholders {
    odb::dbBTerm_destroy $bterm
}
odb::dbNet_destroy $placeholder_net

set written_order {}
foreach bterm [$block getBTerms] {
    lappend written_order [$bterm getName]
}
if {$written_order ne $port_order || [llength $terminals] != [llength $port_order]} {
    error "port order is {$written_order}, expected {$port_order}"
}

# Supplies
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$} -ground
global_connect

write_cdl -masters $cell_root/spice/sky130_fd_sc_hd.spice $output_dir/cal_sar.spice
