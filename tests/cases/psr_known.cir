* Known ripple law for the psr bench: VREF moves 1 % of VDD, input error 0.1 mV/V,
* 5 uA in the VREF branch
* expect psr_db 40 0.5
* expect gain_db 80 0.5
* expect cal_ibranch_ua 5 1
.param vdd=1.62
* from_bench Vpar VCAL VT5 VT4 VT3 VT2 VT1 VT0 VDD VRIP
* from_bench BIPROBE VIPROBE
* the probe unit carries half of the 5 uA branch
IIPROBE iprobe 0 2.5u
Vgh gh 0 0.5
Bout out 0 V = v(vdd) - 0.7
Bref vref 0 V = 0.8 + 0.01 * (v(vdd) - 1.62)
.subckt fake_taps vdd
Bty ty 0 V = 0.45 + 0.1m * (v(vdd) - 1.62)
Vtx tx 0 0.45
.ends
XDUT vdd fake_taps
