# Synthesis of cal_sar to sky130_fd_sc_hd (yosys -c flow/synth.tcl)
yosys -import

set cell_root $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cell_root/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output_dir build/logic

# Cells without a plain VPWR/VGND supply or without a logic function
set dont_use {
    *lpflow* *probe* *macro_sparecell* *diode* *decap* *fill* *tap*
    *clkdlybuf* *dlygate* *dlymetal* *buf_16 *inv_16 *einv* *ebuf*
}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

# Read
read_liberty -lib $liberty
read_slang --top cal_sar rtl/cal_sar.sv
hierarchy -check -top cal_sar

# Generic synthesis
synth -top cal_sar -flatten
opt_clean -purge

# Technology mapping
dfflibmap {*}$dont_use_args -liberty $liberty
abc {*}$dont_use_args -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Bit-level names, so that the SPICE netlist has no bus brackets
splitnets -ports -format __
yosys rename -unescape
setundef -zero
opt_clean -purge

# Check and write
check -assert -mapped
tee -o $output_dir/cal_sar.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nodec $output_dir/cal_sar.v
