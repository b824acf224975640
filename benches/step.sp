* step: VREF's closed-loop response to one trim step, against the loop bench's margin
.include $ROOT/spice/ref_analog.spice

VDD vdd 0 {vdd}
* CAL falls at 2 us; the code steps from 32 to 33 at 30 us through a 1 kOhm driver
VCAL cal 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.05u 0)
VHOLD hold 0 0
VT5 trim5 0 {vdd}
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0_source 0 pwl(0 0 30u 0 30.01u {vdd})
RT0 trim0_source trim0 1k
XDUT vdd 0 cal hold trim5 trim4 trim3 trim2 trim1 trim0 vref out gh ref_analog

* next stage: the ADC's reference buffer input
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLREF vref 0 200f

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
save v(vref)
tran 20n 60u
meas tran v_before avg v(vref) from=25u to=30u
meas tran v_after avg v(vref) from=55u to=60u
meas tran v_high max v(vref) from=30u to=55u
meas tran v_low min v(vref) from=30u to=55u

* overshoot past the final value, in the direction of the step
let step_mv = 1000 * (v_after - v_before)
let beyond = (step_mv gt 0) * (v_high - v_after) + (step_mv lt 0) * (v_after - v_low)
let overshoot_pct = 100 * 1000 * beyond / abs(step_mv)
let v90 = v_before + 0.9 * (v_after - v_before)
meas tran t90 when v(vref)=$&v90 cross=1 from=30u
let rise_us = (t90 - 30u) * 1e6
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "rise_us = $&rise_us"
.endc
.end
