* Garbled line case: the DAC reference device is missing, so the bench must refuse
* expect_failure
.param vdd=1.8
* from_bench Vpar VCAL VT5 VT4 VT3 VT2 VT1 VT0 VDD
* from_bench BIPROBE VIPROBE
* the probe unit carries half of the 12.5 uA branch
IIPROBE iprobe 0 6.25u
Vgh gh 0 0.5
Bout out 0 V = v(vdd) - 0.7
Bref vref 0 V = 0.8 + 2m * (v(vdd) - 1.8)
.subckt fake_taps vdd
Bty ty 0 V = 0.45 + 0.1m * (v(vdd) - 1.8)
Vtx tx 0 0.45
.ends
XDUT vdd fake_taps
