* The dac bench with no tap voltages, which must fail
* expect_failure
.param vdd=1.8
* from_bench Vpar VCAL VT5 VT4 VT3 VT2 VT1 VT0
Rdummy trim0 0 1k
