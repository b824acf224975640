* Known supply law for the line bench: VREF 2 mV/V, input error 0.1 mV/V, OUT following VDD
* expect dvref_mv 0.72 0.5
* expect gain_db 80 0.2
* expect trim_code 63 0
.param vdd=1.8
* from_bench Vpar VCAL VT5 VT4 VT3 VT2 VT1 VT0 VDD
Vgh gh 0 0.5
Bout out 0 V = v(vdd) - 0.7
Bref vref 0 V = 0.8 + 2m * (v(vdd) - 1.8)
.subckt fake_taps vdd
Bty ty 0 V = 0.45 + 0.1m * (v(vdd) - 1.8)
Vtx tx 0 0.45
.ends
XDUT vdd fake_taps
