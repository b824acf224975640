* mismatch: one sample, offset and VREF before and after calibration
.include $ROOT/spice/ref_analog.spice

VDD vdd 0 {vdd}
* CAL is high for the search and falls at 2 us in every transient
VCAL cal 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.05u 0)
VHOLD hold 0 0
* the trim bits: dc for the search's operating points, pwl for the transients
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
* The resistor body can also give a false operating point during the search (GH near 0 V,
* VREF 1.74 V, a replica node at -6e8 V on one tt sample). Such a point is redone as a
* transient that starts from the code-32 point and steps the bits to the trial code, since
* a transient cannot jump onto that solution. It is read before CAL falls at 2 us.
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
      let from = supply * ($b eq 5)
      let to = supply * (floor(trial / 2^$b) - 2 * floor(trial / 2^($b + 1)))
      alter vt$b pwl = [ 0 $&from 1e-7 $&from 1.5e-7 $&to ]
    end
    tran 50n 1.9u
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
echo "false_ops = $&false_ops"
echo "trim_code = $&code"

* run mode at the found code, stepped from the code-32 point at 0.1 us, CAL falling at 2 us
foreach b 5 4 3 2 1 0
  let from = supply * ($b eq 5)
  let to = supply * (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1)))
  alter vt$b pwl = [ 0 $&from 1e-7 $&from 1.5e-7 $&to ]
end
tran 50n 25u
meas tran ical find i(viprobe) at=1.9u
let cal_ibranch_ua = 2e6 * ical
echo "cal_ibranch_ua = $&cal_ibranch_ua"
meas tran vref_avg avg v(vref) from=20u to=25u
meas tran ty_avg avg v(xdut.ty) from=20u to=25u
meas tran tx_avg avg v(xdut.tx) from=20u to=25u
let vref_mv = 1000 * vref_avg
let vos_after_mv = 1000 * (tx_avg - ty_avg)
echo "vref_mv = $&vref_mv"
echo "vos_after_mv = $&vos_after_mv"

* run mode at mid-scale, the offset before calibration
foreach b 4 3 2 1 0
  alter vt$b pwl = [ 0 0 1 0 ]
end
alter vt5 pwl = [ 0 $&supply 1 $&supply ]
tran 50n 25u
meas tran vref_mid avg v(vref) from=20u to=25u
meas tran ty_mid avg v(xdut.ty) from=20u to=25u
meas tran tx_mid avg v(xdut.tx) from=20u to=25u
let vos_before_mv = 1000 * (tx_mid - ty_mid)
let vref_before_mv = 1000 * vref_mid
echo "vos_before_mv = $&vos_before_mv"
echo "vref_before_mv = $&vref_before_mv"
.endc
.end
