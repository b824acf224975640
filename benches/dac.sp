* dac: input-referred trim step and range over every code, loop closed
.include $ROOT/spice/ref_analog.spice

VDD vdd 0 {vdd}
* CAL is high for the search and falls at 2 us in every transient
VCAL cal 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.05u 0)
VHOLD hold 0 0
VT5 trim5 0 0 pulse(0 {vdd} 252u 10n 10n 191.99u 384u)
VT4 trim4 0 0 pulse(0 {vdd} 156u 10n 10n 95.99u 192u)
VT3 trim3 0 0 pulse(0 {vdd} 108u 10n 10n 47.99u 96u)
VT2 trim2 0 0 pulse(0 {vdd} 84u 10n 10n 23.99u 48u)
VT1 trim1 0 0 pulse(0 {vdd} 72u 10n 10n 11.99u 24u)
VT0 trim0 0 0 pulse(0 {vdd} 66u 10n 10n 5.99u 12u)
XDUT vdd 0 cal hold trim5 trim4 trim3 trim2 trim1 trim0 vref out gh ref_analog

* next stage: the ADC's reference buffer input
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLREF vref 0 200f

Vpar supply_level 0 {vdd}

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
let supply = @vpar[dc]

* codes 0 to 63 in turn, 6 us each from 60 us; CAL falls at 2 us, and at ff_hot the loop
* needs about 30 us to leave the rail at code 0
setplot const
let correction = vector(64)
tran 50n 446u
let word = 0
while word lt 64
  let tend = 60u + 6u * (word + 1) - 0.2u
  let tstart = tend - 1u
  meas tran vy avg v(xdut.ty) from=$&tstart to=$&tend
  meas tran vx avg v(xdut.tx) from=$&tstart to=$&tend
  let correction[word] = vy - vx
  let word = word + 1
end
let steps = vector(63)
let k = 0
while k lt 63
  let steps[k] = abs(correction[k + 1] - correction[k])
  let k = k + 1
end
let lsb_mv = 1000 * vecmax(steps)
let lsb_min_mv = 1000 * vecmin(steps)
let range_mv = 1000 * abs(correction[63] - correction[0])
echo "lsb_mv = $&lsb_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "range_mv = $&range_mv"
.endc
.end
