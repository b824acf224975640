* mismatch: one sample, offset and VREF before and after calibration
.include $ROOT/spice/ref_analog.spice

VDD vdd 0 {vdd}
* CAL is high for the search and falls at 2 us in every transient
VCAL cal 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.05u 0)
VHOLD hold 0 0
* the trim bits: dc for the operating points, pwl for the transients
VT5 trim5 0 dc 0 pwl(0 0 1 0)
VT4 trim4 0 dc 0 pwl(0 0 1 0)
VT3 trim3 0 dc 0 pwl(0 0 1 0)
VT2 trim2 0 dc 0 pwl(0 0 1 0)
VT1 trim1 0 dc 0 pwl(0 0 1 0)
VT0 trim0 0 dc 0 pwl(0 0 1 0)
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

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
let supply = @vpar[dc]

* trim search in CAL mode: keep a bit while OUT stays above GH.
* The resistor body can also give a false operating point (GH near 0 V, VREF 1.74 V, a
* replica node at -6e8 V on one tt sample; at ss_cold the code-32 point itself on some
* samples). Such a point is redone as a transient from all nodes at zero with the supply
* on, CAL held high and the bits at the trial code, read at 100 us, since a start-up
* cannot end on that solution.
let code = 0
let false_ops = 0
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $&supply
  op
  let out_gh = v(out) - v(gh)
  let bad = (v(vref) lt 0.5) + (v(vref) gt 1.1) + (v(gh) lt 0.3) + (v(gh) gt 1.6)
  if bad gt 0
    let false_ops = false_ops + 1
    let trial = code + 2^$bit
    foreach b 5 4 3 2 1 0
      let level = supply * (floor(trial / 2^$b) - 2 * floor(trial / 2^($b + 1)))
      alter vt$b pwl = [ 0 $&level 1 $&level ]
    end
    alter vcal pwl = [ 0 $&supply 1 $&supply ]
    tran 50n 100u uic
    let last = length(v(vref)) - 1
    let out_gh = v(out)[last] - v(gh)[last]
    let bad = (v(vref)[last] lt 0.5) + (v(vref)[last] gt 1.1)
    if bad gt 0
      echo "mismatch: no sane operating point at code $&code, bit $bit"
      quit 1
    end
  end
  if out_gh lt 0
    alter vt$bit dc = 0
  else
    let code = code + 2^$bit
  end
end
echo "trim_code = $&code"

* run mode at the found code and at mid-scale: CAL falls at 2 us after the operating
* point, or at 100 us after a start-up from zero when that point is false
setplot const
let vref_run = vector(2)
let vos_run = vector(2)
let ical = 0
let n = 0
foreach word $&code 32
  foreach b 5 4 3 2 1 0
    let level = supply * (floor($word / 2^$b) - 2 * floor($word / 2^($b + 1)))
    alter vt$b dc = $&level
    alter vt$b pwl = [ 0 $&level 1 $&level ]
  end
  alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
  tran 50n 25u 0 250n
  let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
  if bad gt 0
    let false_ops = false_ops + 1
    alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
    tran 50n 123u uic
    meas tran ical_now find i(viprobe) at=99.9u
    meas tran vref_now avg v(vref) from=118u to=123u
    meas tran ty_now avg v(xdut.ty) from=118u to=123u
    meas tran tx_now avg v(xdut.tx) from=118u to=123u
  else
    meas tran ical_now find i(viprobe) at=1.9u
    meas tran vref_now avg v(vref) from=20u to=25u
    meas tran ty_now avg v(xdut.ty) from=20u to=25u
    meas tran tx_now avg v(xdut.tx) from=20u to=25u
  end
  let vref_run[n] = vref_now
  let vos_run[n] = tx_now - ty_now
  if n eq 0
    let ical = ical_now
  end
  let n = n + 1
end
let cal_ibranch_ua = 2e6 * ical
let vref_mv = 1000 * vref_run[0]
let vos_after_mv = 1000 * vos_run[0]
let vos_before_mv = 1000 * vos_run[1]
let vref_before_mv = 1000 * vref_run[1]
echo "false_ops = $&false_ops"
echo "cal_ibranch_ua = $&cal_ibranch_ua"
echo "vref_mv = $&vref_mv"
echo "vos_after_mv = $&vos_after_mv"
echo "vos_before_mv = $&vos_before_mv"
echo "vref_before_mv = $&vref_before_mv"
.endc
.end
