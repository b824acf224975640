* res_unit: one res_xhigh_po unit against temperature, and its noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* unit at 0.5 V, read through the source current
VR top 0 dc 0.5 ac 1
XR top 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=80

* a plain resistor of the same value for the noise comparison
VP ptop 0 dc 0.5
RP ptop pout 28.23k
VPO pout 0 0

* noise of the unit, driven from a current source into the open end
IN 0 nnode dc 1u ac 1
XRN nnode 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=80
RNREF nref 0 28.23k
INREF 0 nref dc 1u ac 1

.control
set num_threads=1
set temp = 27
noise v(nnode) in dec 10 1k 1meg
noise v(nref) inref dec 10 1k 1meg
let vn = noise1.onoise_spectrum[10]
let vp = noise3.onoise_spectrum[10]
echo "unit_noise_v_per_rthz = $&vn"
echo "plain_resistor_noise_v_per_rthz = $&vp"
foreach t -40 27 125
  set temp = $t
  op
  let r = 0.5 / abs(i(vr))
  echo "r_unit_ohm_at_$t = $&r"
end
.endc
.end
