* The psr bench on the +12 mV part, whose comparison keeps bits up to code 4: the same ripple
* law as psr_known
* expect psr_db 40 0.5
* expect gain_db 80 0.5
* expect trim_code 4 0
* expect vos_in_mv 12 0.001
.param vdd=1.62 side=2
* from_bench Vpar Vside VCAL VT5 VT4 VT3 VT2 VT1 VT0 VDD VRIP
* from_bench BIPROBE VIPROBE
* the probe unit carries half of the 5 uA branch
IIPROBE iprobe 0 2.5u
Bgh gh 0 V = v(vdd) - 0.7 - 1m * (4.5 - (32 * v(trim5) + 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(supply_level))
Bout out 0 V = v(vdd) - 0.7
Bref vref 0 V = 0.8 + 0.01 * (v(vdd) - 1.62)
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
