* loop: phase margin of the amplifier loop, Tian's double injection at G
.include $ROOT/build/tian/ref_analog_tian.spice

VDD vdd 0 {vdd}
VCAL cal 0 0
VHOLD hold 0 0
* trim code, mid-scale unless a row sets it
.param code=32
VT5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
VT4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
VT3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
VT2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VT1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
XDUT vdd 0 cal hold trim5 trim4 trim3 trim2 trim1 trim0 vref out gh g gc ref_analog_tian
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* branch current probe: one resistor unit at VREF/13, the voltage across each stage of R3;
* a stage is two units in parallel, so the branch current is twice the probe's, and it
* follows the unit's value at the corner and temperature
BIPROBE iprobe_top 0 V = V(vref) / 13
VIPROBE iprobe_top iprobe 0
XIPROBE iprobe 0 0 sky130_fd_pr__res_xhigh_po_5p73 L=80

* injection: series voltage from the switch side G into the core side GC, shunt current into G
Vinj gc g dc 0 ac 0
Iinj 0 g dc 0 ac 0

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63
.nodeset v(g)={vdd - 0.8} v(gc)={vdd - 0.8} v(out)={vdd - 0.8}

.control
set num_threads=1
* G, GC and OUT start near their values and Newton gets 1000 iterations before gmin
* stepping: at the end codes at tt, gmin and source stepping land on a false point of the
* replica's resistor body (hy at -2489 V, GH at 0 V), and neither change alone avoids it
option reltol=1e-6 rshunt=1e12 itl1=1000

* run-mode operating point, checked before it is used, with the branch current from the probe
op
let ibranch_ua = 2e6 * i(viprobe)
let error_mv = 1000 * (v(xdut.ty) - v(xdut.tx))
echo "ibranch_ua = $&ibranch_ua"
echo "input_error_mv = $&error_mv"

alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 1 100meg
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 100meg

* Middlebrook's double-injection return ratio
let tv = -ac1.v(g) / (ac1.v(g) + 1)
let ishunt = -i(vinj)
let ti = (1 - ishunt) / ishunt
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = db(t)
let tphase = 180 / pi * cph(t)
let loop_sign = 2 * (real(t[0]) gt 0) - 1
let gain_lf_db = tmag[0]
meas ac f_cross when tmag=0 fall=1
meas ac phase_cross find tphase at=f_cross
let pm_deg = (180 + phase_cross) * (loop_sign gt 0)
echo "loop_sign = $&loop_sign"
echo "loop_gain_lf_db = $&gain_lf_db"
echo "f_cross_hz = $&f_cross"
echo "pm_deg = $&pm_deg"
.endc
.end
