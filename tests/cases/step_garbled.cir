* Garbled step case: VREF never moves after the step, so it never crosses 90 % of it and the bench must refuse
* expect_failure
.param vdd=1.8
* from_bench VDD VCAL VHOLD VT5 VT4 VT3 VT2 VT1 VT0
Bref vref 0 V = 0.8
