* Known supply law for the line_ends bench: VREF 5 mV/V, input error 0.2 mV/V, OUT following
* VDD, 12.5 uA in the VREF branch
* expect dvref_mv 1.8 0.5
* expect gain_db 73.979 0.2
* expect trim_code 63 0
* expect cal_ibranch_ua 12.5 1
.param vdd=1.8
* from_bench Vpar VCAL VT5 VT4 VT3 VT2 VT1 VT0 VDD
* from_bench BIPROBE VIPROBE
* the probe unit carries half of the 12.5 uA branch
IIPROBE iprobe 0 6.25u
Vgh gh 0 0.5
Bout out 0 V = v(vdd) - 0.7
Bref vref 0 V = 0.8 + 5m * (v(vdd) - 1.8)
.subckt fake_taps vdd
Bty ty 0 V = 0.45 + 0.2m * (v(vdd) - 1.8)
Vtx tx 0 0.45
.ends
XDUT vdd fake_taps
