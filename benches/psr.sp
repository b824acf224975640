* psr: VREF ripple against a 10 kHz supply ripple, loop closed
.include $ROOT/spice/ref_analog.spice

* the corner supply, 40 mV higher from 40 to 60 us for the gain, then a 10 mV ripple from 80 us
VDD vdd vrip dc {vdd} pwl(0 {vdd} 40u {vdd} 40.2u {vdd + 0.04} 60u {vdd + 0.04} 60.2u {vdd})
VRIP vrip 0 dc 0 sin(0 10m 10k 80u)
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

* side 0 is the nominal part, and sides 1 and 2 are parts with a real input offset of -12 and
* +12 mV that need a trim near the top and the bottom of the range, as in line_ends
.param side=0
Vside side_level 0 {side}

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63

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
if (side ne 0) and (target lt 0)
  echo "psr: side must be 0, 1 or 2"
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
  echo "psr: the input pair took $&vos_in_mv mV of offset, not the one asked for"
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
    alter vrip sin = [ 0 0 10e3 80e-6 ]
    tran 50n 100u uic
    let last = length(v(vref)) - 1
    let out_gh = v(out)[last] - v(gh)[last]
    let ibranch = i(viprobe)[last]
    let bad = (v(vref)[last] lt 0.5) + (v(vref)[last] gt 1.1)
    if bad gt 0
      echo "psr: no sane operating point at bit $bit"
      quit 1
    end
    alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
    let ripple_top = supply + 0.04
    alter vdd pwl = [ 0 $&supply 40e-6 $&supply 40.2e-6 $&ripple_top 60e-6 $&ripple_top 60.2e-6 $&supply ]
    alter vrip sin = [ 0 10e-3 10e3 80e-6 ]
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
if (target ge 0) and (abs(code - target) gt 10)
  echo "psr: code $&code is not within 10 of $&target, the end that this offset needs"
  quit 1
end

* Run mode from the CAL solution. A false starting point is redone as a start-up from zero
* with CAL falling at 100 us and the supply step and ripple 98 us later.
setplot const
let shift = vector(2)
tran 0.2u 380u
let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
if bad gt 0
  let shift[0] = 98e-6
  alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
  let ripple_top = supply + 0.04
  alter vdd pwl = [ 0 $&supply 138e-6 $&supply 138.2e-6 $&ripple_top 158e-6 $&ripple_top 158.2e-6 $&supply ]
  alter vrip sin = [ 0 10e-3 10e3 178e-6 ]
  tran 0.2u 478u uic
  meas tran vsettled avg v(vref) from=133u to=138u
  if (vsettled lt 0.5) + (vsettled gt 1.1) gt 0
    echo "psr: no sane run-mode point after a start-up from zero"
    quit 1
  end
end
let from1 = 35e-6 + shift[0]
let to1 = 40e-6 + shift[0]
let from2 = 55e-6 + shift[0]
let to2 = 60e-6 + shift[0]
let from3 = 180e-6 + shift[0]
let to3 = 380e-6 + shift[0]
meas tran vo1 avg v(out) from=$&from1 to=$&to1
meas tran vo2 avg v(out) from=$&from2 to=$&to2
meas tran vy1 avg v(xdut.ty) from=$&from1 to=$&to1
meas tran vx1 avg v(xdut.tx) from=$&from1 to=$&to1
meas tran vy2 avg v(xdut.ty) from=$&from2 to=$&to2
meas tran vx2 avg v(xdut.tx) from=$&from2 to=$&to2
let gain_db = 20 * log10(abs((vo2 - vo1) / ((vy2 - vx2) - (vy1 - vx1))))
meas tran vref_pp pp v(vref) from=$&from3 to=$&to3
meas tran vdd_pp pp v(vdd) from=$&from3 to=$&to3
let psr_db = 20 * log10(vdd_pp / vref_pp)
let false_start = shift[0] gt 0
echo "false_start = $&false_start"
echo "gain_db = $&gain_db"
echo "psr_db = $&psr_db"

* Supply rejection against frequency for the datasheet, in run mode at the code found, into
* the run folder. Only the nominal part gets it, which costs about 5 CPU-s a run, and the file
* is written only from a sane operating point.
if side eq 0
  alter vcal dc = 0
  alter vdd acmag = 1
  op
  let bad = (v(vref) lt 0.5) + (v(vref) gt 1.1) + (v(gh) lt 0.3) + (v(gh) gt 1.6)
  if bad eq 0
    ac dec 10 1 10meg
    let psr_ac_db = -db(v(vref) / v(vdd))
    set wr_vecnames
    wrdata $inputdir/psr_ac.txt psr_ac_db
  else
    echo "psr: false run-mode operating point, no AC sweep written"
  end
end
.endc
.end
