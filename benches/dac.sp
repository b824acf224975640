* dac: input-referred trim step and range over every code, or the range at both supply ends, loop closed
.include $ROOT/spice/ref_analog.spice

VDD vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
* CAL is high for the search and falls at 2 us in every transient
VCAL cal 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.05u 0)
VHOLD hold 0 0

* code bits as 0 or 1, driven at the supply as the logic drives them
VC5 c5 0 0 pulse(0 1 252u 10n 10n 191.99u 384u)
VC4 c4 0 0 pulse(0 1 156u 10n 10n 95.99u 192u)
VC3 c3 0 0 pulse(0 1 108u 10n 10n 47.99u 96u)
VC2 c2 0 0 pulse(0 1 84u 10n 10n 23.99u 48u)
VC1 c1 0 0 pulse(0 1 72u 10n 10n 11.99u 24u)
VC0 c0 0 0 pulse(0 1 66u 10n 10n 5.99u 12u)
BT5 trim5 0 V = v(c5) * v(vdd)
BT4 trim4 0 V = v(c4) * v(vdd)
BT3 trim3 0 V = v(c3) * v(vdd)
BT2 trim2 0 V = v(c2) * v(vdd)
BT1 trim1 0 V = v(c1) * v(vdd)
BT0 trim0 0 V = v(c0) * v(vdd)
XDUT vdd 0 cal hold trim5 trim4 trim3 trim2 trim1 trim0 vref out gh ref_analog

* next stage: the ADC's reference buffer input
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLREF vref 0 200f

Vpar supply_level 0 {vdd}
* supply_ends=1 runs codes 0 and 63 at 1.62 and 1.98 V in place of the code sweep
.param supply_ends=0
Vends ends_level 0 {supply_ends}

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63
* at ss_cold the point also needs the held gate and the DAC line, or VREF lands at -5e9 V
.nodeset v(gh)={vdd - 0.85} v(xdut.g)={vdd - 0.85} v(xdut.iref)=0.45

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
let supply = @vpar[dc]

* codes 0 to 63 in turn, 6 us each from 60 us; CAL falls at 2 us, and at ff_hot the loop
* needs about 30 us to leave the rail at code 0
setplot const
let ends_only = @vends[dc]
if ends_only lt 0.5
  let correction = vector(64)
  tran 50n 446u 0 200n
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
else
* range at both supply ends: code 0 at the corner's supply until 40 us (CAL falls at 2 us),
* then code 0 at 1.62 V and at 1.98 V, and code 63 at 1.98 V and at 1.62 V, 20 us each.
* The run starts at the corner's supply because at ff_hot, -40 C an operating point
* found at 1.62 V leaves GH about 80 mV high for more than 50 us.
  alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
  alter vdd pwl = [ 0 $&supply 40e-6 $&supply 40.2e-6 1.62 60e-6 1.62 60.2e-6 1.98 100e-6 1.98 100.2e-6 1.62 120e-6 1.62 ]
  foreach bit 5 4 3 2 1 0
    alter vc$bit pulse = [ 0 1 80e-6 10e-9 10e-9 1 2 ]
  end
  tran 50n 120u 0 200n
  let ends = vector(4)
  let i = 0
  foreach tend 59.8u 79.8u 99.8u 119.8u
    let stop = $tend
    let window = stop - 4.8u
    meas tran vy avg v(xdut.ty) from=$&window to=$&stop
    meas tran vx avg v(xdut.tx) from=$&window to=$&stop
    let ends[i] = vy - vx
    let i = i + 1
  end
  let range_1v62_mv = 1000 * abs(ends[3] - ends[0])
  let range_1v98_mv = 1000 * abs(ends[2] - ends[1])
  echo "range_1v62_mv = $&range_1v62_mv"
  echo "range_1v98_mv = $&range_1v98_mv"
* a loop that did not settle at either end has no range to compare
  let flat = (range_1v62_mv lt 1) + (range_1v98_mv lt 1)
  if flat gt 0
    echo "dac: no trim range at one end of the supply"
    quit 1
  end
  let range_supply_pct = 100 * abs(range_1v98_mv - range_1v62_mv) / range_1v62_mv
  echo "range_supply_pct = $&range_supply_pct"
end
.endc
.end
