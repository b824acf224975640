* The psr bench's ripple law of psr_known on a part whose run-mode operating point is false
* (VREF 0.7 V high), which the bench must redo as a start-up from zero with every window 98 us later
* expect psr_db 40 0.5
* expect gain_db 80 0.5
* expect cal_ibranch_ua 5 1
* expect false_start 1 0
.param vdd=1.62 side=0
* from_bench Vpar Vside VCAL VT5 VT4 VT3 VT2 VT1 VT0 VDD VRIP
* from_bench BIPROBE VIPROBE
* the probe unit carries half of the 5 uA branch
IIPROBE iprobe 0 2.5u
Vgh gh 0 0.5
Bout out 0 V = v(vdd) - 0.7
* a trap that puts VREF 0.7 V high at an operating point only: its node charges from zero
* with a time constant of 100 s, so a start-up from zero misses it
Vtrap trap_top 0 1
Rtrap trap_top trap 100Meg
Ctrap trap 0 1u
Bref vref 0 V = 0.8 + 0.01 * (v(vdd) - 1.62) + 0.7 * v(trap)
.model fake_pmos pmos level=54
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b shift=0
Msky130_fd_pr__pfet_01v8_lvt d g s b fake_pmos W=20u L=2u delvto={shift}
.ends
.subckt fake_amp
XMIP1 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt
XMIP2 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt
XMIP3 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt
XMIP4 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt
XMIN1 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt
XMIN2 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt
XMIN3 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt shift=-2m
XMIN4 0 0 0 0 sky130_fd_pr__pfet_01v8_lvt
.ends
.subckt fake_taps vdd
Bty ty 0 V = 0.45 + 0.1m * (v(vdd) - 1.62)
Vtx tx 0 0.45
Xamp fake_amp
.ends
XDUT vdd fake_taps
