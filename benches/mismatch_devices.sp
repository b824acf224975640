* mismatch_devices: does the kit's mismatch run move res_xhigh_po and pnp_05v5 units
* two resistor units, each with 0.5 V across it
VA ra 0 0.5
XRA ra 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=80
VB rb 0 0.5
XRB rb 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=80

* two pnp units at 1 uA each
IQA 0 ea 1u
XQA 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
IQB 0 eb 1u
XQB 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40

* two core source units, lvt W5 L18, as diodes at 0.5 uA each, as in the core
IMA ma 0 0.5u
XMA ma ma vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
IMB mb 0 0.5u
XMB mb mb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* two cascode devices, lvt W8 L1, as diodes at 4 uA each
IMC mc 0 4u
XMC mc mc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
IMD md 0 4u
XMD md md vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VDD vdd 0 {vdd}

.control
set num_threads=1
op
let resistor_pct = 100 * (i(vb) / i(va) - 1)
let vbe_uv = 1e6 * (v(ea) - v(eb))
echo "resistor_pct = $&resistor_pct"
echo "vbe_uv = $&vbe_uv"
let source_vgs_uv = 1e6 * (v(ma) - v(mb))
echo "source_vgs_uv = $&source_vgs_uv"
let cascode_vgs_uv = 1e6 * (v(mc) - v(md))
echo "cascode_vgs_uv = $&cascode_vgs_uv"
.endc
.end
