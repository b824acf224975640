* The drift bench with a trim source missing, which must fail
* expect_failure
.param vdd=1.8 vos=0
* from_bench Vpar Voffset VCAL VT5 VT4 VT2 VT1 VT0
VDD vdd 0 1.8
Vgh gh 0 1.0
Vout out 0 0.2
Bref vref 0 V = 0.8
