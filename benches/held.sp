* held: the core held from GH with the code at mid-scale, against its run current
.include $ROOT/spice/ref_analog.spice

VDD vdd 0 {vdd}
* CAL and HOLD high as during reset and the settle wait; CAL falls at 2 us in the transient
VCAL cal 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.05u 0)
VHOLD hold 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.05u 0)
VT5 trim5 0 {vdd}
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

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
let supply = @vpar[dc]
setplot const
* GH copy with OUT free, then VREF, the copy and the branch current held
let held = vector(4)

alter vhold dc = 0
op
let held[0] = 1000 * (v(xdut.ghc) - v(gh))

* held state: OUT preset onto the copy
alter vhold dc = $&supply
op
let held[1] = v(vref)
let held[2] = 1000 * (v(xdut.ghc) - v(gh))
let held[3] = 2 * i(viprobe)

* run mode at the same code from the held solution
save vref i(viprobe)
tran 50n 25u
meas tran vrun avg v(vref) from=20u to=25u
meas tran irun avg i(viprobe) from=20u to=25u

let ghc_offset_mv = held[0]
let vref_held_v = held[1]
let ghc_pull_mv = held[2]
let held_ua = 1e6 * held[3]
let run_ua = 2e6 * irun
let vref_held_pct = 100 * abs(held[1] / 0.8 - 1)
let held_current_pct = 100 * abs(held[3] / (2 * irun) - 1)
echo "vref_held_v = $&vref_held_v"
echo "vref_held_pct = $&vref_held_pct"
echo "held_ua = $&held_ua"
echo "run_ua = $&run_ua"
echo "held_current_pct = $&held_current_pct"
echo "vref_run_v = $&vrun"
echo "ghc_offset_mv = $&ghc_offset_mv"
echo "ghc_pull_mv = $&ghc_pull_mv"
.endc
.end
