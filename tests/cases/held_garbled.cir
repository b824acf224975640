* Garbled held case: the branch current probe is missing, so the bench must refuse
* expect_failure
.param vdd=1.8
* from_bench Vpar VCAL VHOLD VT5 VT4 VT3 VT2 VT1 VT0 VDD
Vgh gh 0 0.9
Bref vref 0 V = v(cal) > 0.9 ? 0.76 : 0.8
.subckt fake_ref vdd cal hold
Bghc ghc 0 V = v(hold) > 0.9 ? 0.92 : 0.897
.ends
XDUT vdd cal hold fake_ref
