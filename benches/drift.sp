* drift: VREF over -40 to 125 C after calibration at the corner
.include $ROOT/spice/ref_analog.spice

VDD vdd 0 {vdd}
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
* input offset of the part, as a threshold shift of the input pair; 0 for the locked rows
.param vos=0
Voffset offset_level 0 {vos}

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
let supply = @vpar[dc]

* The offset is +vos/2 on the INP units' threshold and -vos/2 on the INN units', added to
* the kit's own delvto and read back, as in the line_ends bench.
let offset = @voffset[dc]
if abs(offset) gt 0
  let shift = 0
  foreach unit 1 2 3 4
    let before = @m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
    let after = before + offset / 2
    alter @m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&after
    let shift = shift + (@m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - before) / 4
    let before = @m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
    let after = before - offset / 2
    alter @m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&after
    let shift = shift - (@m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - before) / 4
  end
  if abs(shift - offset) gt 1e-9
    echo "drift: the input pair took $&shift V of offset, not the one asked for"
    quit 1
  end
end

* trim search in CAL mode: keep a bit while OUT stays above GH. A false operating point
* of the resistor body (GH near 0 V, VREF near 1.7 V) is redone as a start-up from zero
* with CAL held high, read at 100 us.
let code = 0
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $&supply
  op
  let out_gh = v(out) - v(gh)
  let ibranch = i(viprobe)
  let bad = (v(vref) lt 0.5) + (v(vref) gt 1.1) + (v(gh) lt 0.3) + (v(gh) gt 1.6)
  if bad gt 0
    alter vcal pwl = [ 0 $&supply 1 $&supply ]
    tran 50n 100u uic
    let last = length(v(vref)) - 1
    let out_gh = v(out)[last] - v(gh)[last]
    let ibranch = i(viprobe)[last]
    let bad = (v(vref)[last] lt 0.5) + (v(vref)[last] gt 1.1)
    if bad gt 0
      echo "drift: no sane operating point at bit $bit"
      quit 1
    end
    alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
  end
  if out_gh lt 0
    alter vt$bit dc = 0
  else
    let code = code + 2^$bit
  end
end
let cal_ibranch_ua = 2e6 * ibranch
echo "cal_ibranch_ua = $&cal_ibranch_ua"
echo "trim_code = $&code"

* run mode from the CAL solution at each temperature; a false starting point is redone as a
* start-up from zero with CAL falling at 100 us. In run mode OUT drives the core's gate,
* which sits within a few tens of mV of the replica's GH, so an end with OUT more than
* 0.2 V from GH is a false point too, even with VREF and GH in range (one was seen at
* ss_cold at 0.938 V with OUT 0.77 V below GH).
setplot const
let vrun = vector(12)
let i = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  set temp = $t
  tran 50n 25u 0 200n
  let last = length(v(vref)) - 1
  let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
  let bad = bad + (abs(v(out)[last] - v(gh)[last]) gt 0.2)
  if bad gt 0
    alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
    tran 50n 123u uic
    let last = length(v(vref)) - 1
    let bad = (v(vref)[last] lt 0.5) + (v(vref)[last] gt 1.1) + (abs(v(out)[last] - v(gh)[last]) gt 0.2)
    if bad gt 0
      echo "drift: no sane run-mode point at $t C"
      quit 1
    end
    meas tran vsettled avg v(vref) from=118u to=123u
    alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
  else
    meas tran vsettled avg v(vref) from=20u to=25u
  end
  let vrun[i] = vsettled
  let i = i + 1
end
let vmax = vecmax(vrun)
let vmin = vecmin(vrun)
let box_ppm = 1e6 * (vmax - vmin) / ((vmax + vmin) / 2) / 165
echo "box_ppm = $&box_ppm"
echo "vref_min_v = $&vmin"
echo "vref_max_v = $&vmax"
print vrun
.endc
.end
