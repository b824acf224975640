* budget: VREF against a small shift of each matched group, for the mismatch budget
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

Vpar supply_level 0 {vdd}

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63

* shunts that lower one resistor segment by 0.1 %, open until altered
RSXA xdut.xcore.x xdut.tx 1e15
RSXB xdut.tx 0 1e15
RSYA xdut.xcore.y xdut.ty 1e15
RSYB xdut.ty 0 1e15
RS1 xdut.xcore.y xdut.xcore.e2 1e15
RS3 vref 0 1e15

* one resistor unit with about a stage's voltage across it, for the unit's value at the corner
VRUNIT runit 0 0.05
XRUNIT runit 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=80

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
let supply = @vpar[dc]

* trim search in CAL mode: keep a bit while OUT stays above GH. A false operating point
* of the resistor body (GH near 0 V, VREF near 1.7 V) is redone as a start-up from zero
* with CAL held high, read at 100 us.
let code = 0
foreach bit 5 4 3 2 1 0
  alter vt$bit dc = $&supply
  op
  let out_gh = v(out) - v(gh)
  let bad = (v(vref) lt 0.5) + (v(vref) gt 1.1) + (v(gh) lt 0.3) + (v(gh) gt 1.6)
  if bad gt 0
    alter vcal pwl = [ 0 $&supply 1 $&supply ]
    tran 50n 100u uic
    let last = length(v(vref)) - 1
    let out_gh = v(out)[last] - v(gh)[last]
    let bad = (v(vref)[last] lt 0.5) + (v(vref)[last] gt 1.1)
    if bad gt 0
      echo "budget: no sane operating point at bit $bit"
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
echo "trim_code = $&code"

* Vectors kept in the const plot, so that they outlive each transient. Every segment is a
* chain of stages of two L80 units in parallel: R2a 7 stages, R2b 13, R1 2 and R3 13.
setplot const
let unit_ohm = vector(2)
let base = vector(2)
let stages = vector(6)
let stages[0] = 7
let stages[1] = 13
let stages[2] = 7
let stages[3] = 13
let stages[4] = 2
let stages[5] = 13
let k = vector(2)

* Run mode at the found code, with the source and cascode headroom. Each run below starts from
* its own CAL operating point, and a false one is redone as a start-up from zero with CAL
* falling at 100 us; a result that is still far from the base stops the bench.
let false_ops = vector(2)
save v(vref) v(gh) i(vrunit) @m.xdut.xcore.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 50n 25u
let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
if bad gt 0
  alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
  tran 50n 123u uic
  meas tran vbase avg v(vref) from=118u to=123u
  alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
  let false_ops[0] = false_ops[0] + 1
else
  meas tran vbase avg v(vref) from=20u to=25u
end
if (vbase lt 0.5) + (vbase gt 1.1) gt 0
  echo "budget: no sane run-mode point at the found code"
  quit 1
end
let base[0] = vbase
meas tran iunit avg i(vrunit) from=20u to=25u
let unit_ohm[0] = 0.05 / abs(iunit)
let value = unit_ohm[0] / 1000
echo "unit_kohm = $&value"
let last = length(time) - 1
let value = @m.xdut.xcore.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xdut.xcore.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
echo "source_margin_v = $&value"
let value = @m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8_lvt[vds][last] - @m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8_lvt[vdsat][last]
echo "cascode_margin_v = $&value"

* resistor segments, each lowered by 0.1 %: VREF change in mV for 1 %
foreach shunt rsxa rsxb rsya rsyb rs1 rs3
  let value = 999 * stages[k[0]] * unit_ohm[0] / 2
  alter $shunt = $&value
  tran 50n 25u
  let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
  if bad gt 0
    alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
    tran 50n 123u uic
    meas tran vnew avg v(vref) from=118u to=123u
    alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
    let false_ops[0] = false_ops[0] + 1
  else
    meas tran vnew avg v(vref) from=20u to=25u
  end
  if abs(vnew - base[0]) gt 0.05
    echo "budget: VREF moved by more than 50 mV, a false operating point"
    quit 1
  end
  let value = -10 * 1000 * (vnew - base[0])
  echo "$shunt = $&value"
  alter $shunt = 1e15
  let k[0] = k[0] + 1
end

* each source branch's eight units 1 mV higher in threshold: VREF change in mV for 1 mV
foreach branch 1 2 3
  foreach unit 1 2 3 4 5 6 7 8
    let value = @m.xdut.xcore.xm{$branch}_{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] + 1e-3
    alter @m.xdut.xcore.xm{$branch}_{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&value
  end
  tran 50n 25u
  let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
  if bad gt 0
    alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
    tran 50n 123u uic
    meas tran vnew avg v(vref) from=118u to=123u
    alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
    let false_ops[0] = false_ops[0] + 1
  else
    meas tran vnew avg v(vref) from=20u to=25u
  end
  if abs(vnew - base[0]) gt 0.05
    echo "budget: VREF moved by more than 50 mV, a false operating point"
    quit 1
  end
  let value = 1000 * (vnew - base[0])
  echo "m$branch = $&value"
  foreach unit 1 2 3 4 5 6 7 8
    let value = @m.xdut.xcore.xm{$branch}_{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - 1e-3
    alter @m.xdut.xcore.xm{$branch}_{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&value
  end
end

* each cascode 1 mV higher in threshold: VREF change in mV for 1 mV
foreach dev @m.xdut.xcore.xm1c.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdut.xcore.xm2c.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xdut.xcore.xm3c.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let value = $dev + 1e-3
  alter $dev = $&value
  tran 50n 25u
  let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
  if bad gt 0
    alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
    tran 50n 123u uic
    meas tran vnew avg v(vref) from=118u to=123u
    alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
    let false_ops[0] = false_ops[0] + 1
  else
    meas tran vnew avg v(vref) from=20u to=25u
  end
  if abs(vnew - base[0]) gt 0.05
    echo "budget: VREF moved by more than 50 mV, a false operating point"
    quit 1
  end
  let value = 1000 * (vnew - base[0])
  echo "cascode = $&value"
  let value = $dev - 1e-3
  alter $dev = $&value
end

* emitter areas 1 % larger, Q1 alone and then the Q2 group: VREF change in mV for 1 %
foreach group 1 2
  if $group = 1
    alter @q.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1.01
  else
    alter @q.xdut.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1
    foreach unit 1 2 3 4 5 6 7 8
      alter @q.xdut.xcore.xq2_{$unit}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area] = 1.01
    end
  end
  tran 50n 25u
  let bad = (v(vref)[0] lt 0.5) + (v(vref)[0] gt 1.1) + (v(gh)[0] lt 0.3) + (v(gh)[0] gt 1.6)
  if bad gt 0
    alter vcal pwl = [ 0 $&supply 100e-6 $&supply 100.05e-6 0 ]
    tran 50n 123u uic
    meas tran vnew avg v(vref) from=118u to=123u
    alter vcal pwl = [ 0 $&supply 2e-6 $&supply 2.05e-6 0 ]
    let false_ops[0] = false_ops[0] + 1
  else
    meas tran vnew avg v(vref) from=20u to=25u
  end
  if abs(vnew - base[0]) gt 0.05
    echo "budget: VREF moved by more than 50 mV, a false operating point"
    quit 1
  end
  let value = 1000 * (vnew - base[0])
  echo "q$group = $&value"
end
let value = false_ops[0]
echo "false_ops = $&value"
.endc
.end
