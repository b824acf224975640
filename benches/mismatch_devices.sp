* mismatch_devices: does the kit's mismatch run move res_xhigh_po and pnp_05v5 units
* two resistor units, each with 0.5 V across it
VA ra 0 0.5
XRA ra 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=40
VB rb 0 0.5
XRB rb 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=40

* two pnp units at 1 uA each
IQA 0 ea 1u
XQA 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40
IQB 0 eb 1u
XQB 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
op
let resistor_pct = 100 * (i(vb) / i(va) - 1)
let vbe_uv = 1e6 * (v(ea) - v(eb))
echo "resistor_pct = $&resistor_pct"
echo "vbe_uv = $&vbe_uv"
.endc
.end
