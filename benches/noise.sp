* noise: VREF noise of the closed loop in run mode, .noise of the transistors at one trim code
.include $ROOT/spice/ref_analog.spice

VDD vdd 0 {vdd}
VCAL cal 0 0
VHOLD hold 0 0
* trim code, the one the search finds at tt unless a run sets it
.param code=31
VT5 trim5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
VT4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
VT3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
VT2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VT1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VT0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
XDUT vdd 0 cal hold trim5 trim4 trim3 trim2 trim1 trim0 vref out gh ref_analog

* next stage: the ADC's reference buffer input
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLREF vref 0 200f

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and its replica's nodes, G and OUT are started near their values.
.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63
.nodeset v(xdut.g)={vdd - 0.8} v(out)={vdd - 0.8}

.control
set num_threads=1
option reltol=1e-6 rshunt=1e12 itl1=1000

* run-mode operating point, checked before it is used
op
let vref_v = v(vref)
let error_mv = 1000 * (v(xdut.ty) - v(xdut.tx))
let bad = (v(vref) lt 0.5) + (v(vref) gt 1.1) + (v(gh) lt 0.3) + (v(gh) gt 1.6) + (abs(error_mv) gt 20)
if bad gt 0
  echo "noise: false run-mode operating point, VREF $&vref_v V, input error $&error_mv mV"
  quit 1
end
echo "vref_v = $&vref_v"

* Two sweeps, so that ngspice integrates each band itself. Each leaves its densities in the
* plot before its totals, and values are carried between plots as variables. The density at 10 Hz must agree between them, or they did not run
* on the same operating point.
alter vdd acmag = 1
noise v(vref) vdd dec 20 0.1 10
set lf_total = $&onoise_total
setplot previous
let density_10 = onoise_spectrum[length(onoise_spectrum) - 1]
set lf_density_10 = $&density_10
noise v(vref) vdd dec 20 10 100k
set hf_total = $&onoise_total
setplot previous
if abs(onoise_spectrum[0] - $lf_density_10) gt 0.01 * $lf_density_10
  echo "noise: the two sweeps differ at 10 Hz"
  quit 1
end

* 1 kHz is the 41st point of the second sweep
if abs(frequency[40] - 1000) gt 1
  echo "noise: no point at 1 kHz"
  quit 1
end
let density_1k = onoise_spectrum[40]
let noise_lf_uv = 1e6 * $lf_total
let noise_hf_uv = 1e6 * $hf_total
let density_1k_nv = 1e9 * density_1k
echo "noise_lf_uv = $&noise_lf_uv"
echo "noise_hf_uv = $&noise_hf_uv"
echo "density_1k_nv = $&density_1k_nv"
.endc
.end
