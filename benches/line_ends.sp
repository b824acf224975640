* line_ends: VREF from 1.62 to 1.98 V on a part that needs a trim near an end of the range
.include $ROOT/spice/ref_analog.spice

* the corner supply for the search, then 20 us at each step from 1.62 to 1.98 V
VDD vdd 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 20.2u 1.62 40u 1.62 40.2u 1.71 60u 1.71 60.2u 1.80 80u 1.80 80.2u 1.89 100u 1.89 100.2u 1.98 120u 1.98)
* CAL is high for the search and falls at 2 us in every transient
VCAL cal 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.05u 0)
VHOLD hold 0 0
VT5 trim5 0 0
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
XDUT vdd 0 cal hold trim5 trim4 trim3 trim2 trim1 trim0 vref out gh ref_analog

* next stage: the ADC's reference buffer input
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLREF vref 0 200f

* branch current probe: one resistor unit at VREF/13, the voltage across each stage of R3;
* a stage is two units in parallel, so the branch current is twice the probe's, and it
* follows the unit's value at the corner and temperature
BIPROBE iprobe_top 0 V = V(vref) / 13
VIPROBE iprobe_top iprobe 0
XIPROBE iprobe 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=80

Vpar supply_level 0 {vdd}

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63

* Part with a real input offset: side 1 is -12 mV and needs a code near the top of the
* range, side 2 is +12 mV and needs one near the bottom.
.param side=1
Vside side_level 0 {side}

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
let supply = @vpar[dc]

* The offset is a threshold shift of the input pair, +vos/2 on the INP units and -vos/2 on
* the INN units, added to the kit's own delvto and read back, as in the startup bench.
let side = @vside[dc]
let offset = 0
let target = -1
if side eq 1
  let offset = -0.012
  let target = 58
end
if side eq 2
  let offset = 0.012
  let target = 5
end
if target lt 0
  echo "line_ends: side must be 1 or 2"
  quit 1
end
let shift_inp = 0
let shift_inn = 0
foreach unit 1 2 3 4
  let before = @m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let after = before + offset / 2
  alter @m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&after
  let shift_inp = shift_inp + (@m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - before) / 4
  let before = @m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let after = before - offset / 2
  alter @m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&after
  let shift_inn = shift_inn + (@m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - before) / 4
end
let vos_in_mv = 1000 * (shift_inp - shift_inn)
if abs(vos_in_mv - 1000 * offset) gt 1e-6
  echo "line_ends: the input pair took $&vos_in_mv mV of offset, not the one asked for"
  quit 1
end
echo "vos_in_mv = $&vos_in_mv"

* trim search in CAL mode: keep a bit while OUT stays above GH. A false operating point
* of the resistor body (GH near 0 V, VREF near 1.7 V) is redone as a start-up from zero
* with CAL held high and the supply steady, read at 100 us.
let code = 0
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $&supply
  op
  let out_gh = v(out) - v(gh)
  let ibranch = i(viprobe)
  let bad = (v(vref) lt 0.5) + (v(vref) gt 1.1) + (v(gh) lt 0.3) + (v(gh) gt 1.6)
  if bad gt 0
    alter vcal pwl = [ 0 $&supply 1 $&supply ]
    alter vdd pwl = [ 0 $&supply 1 $&supply ]
    tran 50n 100u uic
    let last = length(v(vref)) - 1
    let out_gh = v(out)[last] - v(gh)[last]
    let ibranch = i(viprobe)[last]
    let bad = (v(vref)[last] lt 0.5) + (v(vref)[last] gt 1.1)
    if bad gt 0
      echo "line_ends: no sane operating point at bit $bit"
      quit 1
    end
    alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
    alter vdd pwl = [ 0 $&supply 20e-6 $&supply 20.2e-6 1.62 40e-6 1.62 40.2e-6 1.71 60e-6 1.71 60.2e-6 1.80 80e-6 1.80 80.2e-6 1.89 100e-6 1.89 100.2e-6 1.98 120e-6 1.98 ]
  end
  if out_gh lt 0
    alter vt$bit dc = 0
  else
    let code = code + 2^$bit
  end
end
* branch current through the probe unit, not VREF over a nominal resistor
let cal_ibranch_ua = 2e6 * ibranch
echo "cal_ibranch_ua = $&cal_ibranch_ua"
echo "trim_code = $&code"
if abs(code - target) gt 10
  echo "line_ends: code $&code is not within 10 of $&target, the end that this offset needs"
  quit 1
end

* run mode from the CAL solution, then the supply steps
setplot const
let vrun = vector(5)
let drive = vector(5)
let error = vector(5)
let shift = 0
tran 50n 120u 0 200n
let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
if bad gt 0
  let shift = 98e-6
  alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
  alter vdd pwl = [ 0 $&supply 118e-6 $&supply 118.2e-6 1.62 138e-6 1.62 138.2e-6 1.71 158e-6 1.71 158.2e-6 1.80 178e-6 1.80 178.2e-6 1.89 198e-6 1.89 198.2e-6 1.98 218e-6 1.98 ]
  tran 50n 218u 0 200n uic
end
let i = 0
foreach tend 40u 60u 80u 100u 120u
  let stop = $tend + shift
  let window = stop - 5u
  meas tran vr avg v(vref) from=$&window to=$&stop
  meas tran vo avg v(out) from=$&window to=$&stop
  meas tran vy avg v(xdut.ty) from=$&window to=$&stop
  meas tran vx avg v(xdut.tx) from=$&window to=$&stop
  let vrun[i] = vr
  let drive[i] = vo
  let error[i] = vy - vx
  let i = i + 1
end
let dvref_mv = 1000 * (vecmax(vrun) - vecmin(vrun))

* amplifier gain: OUT follows VDD, paid for by the input error
let gain_db = 20 * log10(abs((drive[4] - drive[0]) / (error[4] - error[0])))
echo "dvref_mv = $&dvref_mv"
echo "gain_db = $&gain_db"
print vrun error
.endc
.end
