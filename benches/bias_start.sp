* bias_start: beta-multiplier current after a supply ramp
.param tramp=50u
VDD vdd 0 pwl(0 0 {tramp} {vdd})
XB vdd 0 ibp iref gh ghc bias_bm

* loads: the amplifier's bias diode and the DAC's reference diode
XLA ibp_load ibp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vibp ibp_load ibp 0
XLD iref iref 0 0 sky130_fd_pr__nfet_01v8 W=35 L=16 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58

* carries the ramp time into the control block
Vpar ramp_time 0 {tramp}

.control
set num_threads=1
let tramp = @vpar[dc]
let tstop = tramp + 120u
save i(vibp)
tran 50n $&tstop uic
let tcheck = tramp + 20u
meas tran i_check find i(vibp) at=$&tcheck
meas tran i_final find i(vibp) at=$&tstop
* a bias that never started counts as 100 % off, however still it sits
let err = 100 * abs(i_check - i_final) / i_final + 100 * (i_final lt 100n)
let i_final_ua = i_final * 1e6
echo "err_pct = $&err"
echo "ibias_ua = $&i_final_ua"
.endc
.end
