* bias_start: bias currents and the held replica after a supply ramp
.param tramp=50u

* supply ramp; CAL and HOLD follow it, as the logic holds them high through reset
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VCAL cal 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VCALB calb 0 0

* the bias block and its loads as in the macro: the amplifier on IBP, the core held from GH
* with its start-up, and the DAC at mid-scale on IREF; the two current probes sit in IBP and IREF
XB vdd 0 ibp_bias iref_bias gh ghc bias_bm
Vibp ibp ibp_bias 0
Viref iref_bias iref 0
XCORE vdd 0 g pc tx ty vref bgr_core
XSTART vdd 0 g tx vref ibp core_startup
XAMP vdd 0 inp inn out fp fn ibp ea_fc
XDAC vdd 0 fp fn iref vdd 0 0 0 0 0 trim_dac
XSW vdd 0 cal calb cal calb g gh ghc out tx ty inp inn cal_switch
Cw_gh gh 0 15f
Cw_ghc ghc 0 15f
Cw_out out 0 10f
Cw_tx tx 0 10f
Cw_ty ty 0 10f
Cw_iref iref 0 10f
Cw_ibp ibp 0 10f

* next stage on VREF: the ADC's reference buffer input
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLREF vref 0 200f

* probes: one core source unit on GH and one DAC unit on the reference line, so that GH and
* the line are judged by the currents they give
XPGH pgh gh vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vpgh pgh pgh_drain 0
Bpgh pgh_drain 0 V = V(vdd) - 0.4
XPDAC pdac iref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpdac vdd pdac 0

* carries the ramp time into the control block
Vpar ramp_time 0 {tramp}

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* core's and the replica's nodes are started near their values; at ss_cold the held gate and
* the DAC line need a start as well, or the point lands with GH near 0 V.
.nodeset v(xcore.x)=0.68 v(xcore.y)=0.68 v(xcore.e2)=0.63 v(tx)=0.44 v(ty)=0.44 v(vref)=0.8
.nodeset v(xb.hx)=0.68 v(xb.hy)=0.68 v(xb.he2)=0.63
.nodeset v(gh)={vdd - 0.85} v(g)={vdd - 0.85} v(iref)=0.45

* Gear integration: with the trapezoidal rule the probe currents carry a ringing term of a
* few percent that never dies out on these capacitive nodes.
.options method=gear

.control
set num_threads=1
let tramp = @vpar[dc]
let tstop = tramp + 120u
let tcheck = tramp + 20u
* the run goes 1 us past the last read, since a Gear run can stop a hair short of its end
let tend = tstop + 1u

* DC point at the final supply, held; it must be the running one: the replica's Q1 and the
* core's Q1 conducting (VREF above TX by R3 times Q1's current), GH inside its range
setplot const
let dc_point = vector(5)
option rshunt=1e12
op
let dc_point[0] = v(xb.hx)
let dc_point[1] = i(vpgh)
let dc_point[2] = i(vpdac)
let dc_point[3] = v(gh)
let dc_point[4] = v(vref) - v(tx)
let running = (dc_point[0] gt 0.4) * (dc_point[0] lt 1.0) * (dc_point[3] gt 0.3) * (dc_point[3] lt 1.6) * (dc_point[4] gt 0.15)
if running eq 0
  echo "bias_start: the DC point is not the running one"
  print dc_point
  quit 1
end

* A slow ramp passes through DC states, so the step may grow with it: 50 ns up to the 50 us
* ramp, a two-thousandth of the ramp beyond (5 us for 10 ms, where 50 ns cost 1223 CPU-s).
let tstep = max(50n, tramp / 2000)
save i(vibp) i(vpgh) i(vpdac) v(xb.hx)
tran $&tstep $&tend uic

* beta-multiplier current 20 us after the ramp against its value at the end; a bias that
* never started counts as 100 % off, however still it sits
meas tran i_check find i(vibp) at=$&tcheck
meas tran i_final find i(vibp) at=$&tstop
let err = 100 * abs(i_check - i_final) / i_final + 100 * (i_final lt 100n)
let i_final_ua = i_final * 1e6

* the replica 20 us after the ramp against the DC point: GH as a source unit's current, hx,
* and the reference line as a DAC unit's current
meas tran hx_check find v(xb.hx) at=$&tcheck
meas tran ugh_check find i(vpgh) at=$&tcheck
meas tran udac_check find i(vpdac) at=$&tcheck
let gh_err = 100 * abs(ugh_check / const.dc_point[1] - 1)
let hx_err = 100 * abs(hx_check / const.dc_point[0] - 1)
let iref_err = 100 * abs(udac_check / const.dc_point[2] - 1)
let replica_err = max(max(gh_err, hx_err), iref_err)

* time after the ramp from which GH and the line stay within 1 % of the DC point
let gh_dev = abs(i(vpgh) / const.dc_point[1] - 1)
let dac_dev = abs(i(vpdac) / const.dc_point[2] - 1)
let gh_out = time * (gh_dev gt 0.01) * (time le tstop)
let dac_out = time * (dac_dev gt 0.01) * (time le tstop)
let t_gh_us = 1e6 * (vecmax(gh_out) - tramp)
let t_iref_us = 1e6 * (vecmax(dac_out) - tramp)
let unit_gh_ua = 1e6 * const.dc_point[1]
let unit_dac_na = 1e9 * const.dc_point[2]

echo "err_pct = $&err"
echo "ibias_ua = $&i_final_ua"
echo "gh_err_pct = $&gh_err"
echo "hx_err_pct = $&hx_err"
echo "iref_err_pct = $&iref_err"
echo "replica_err_pct = $&replica_err"
echo "t_gh_us = $&t_gh_us"
echo "t_iref_us = $&t_iref_us"
echo "unit_gh_ua = $&unit_gh_ua"
echo "unit_dac_na = $&unit_dac_na"
.endc
.end
