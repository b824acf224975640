* The noise bench on a false run-mode point (VREF at 1.5 V, GH at 0 V) must stop
* expect_failure
.param vdd=1.8
* from_bench VDD
.subckt fake_core
Vty ty 0 0.4501
Vtx tx 0 0.45
.ends
XDUT fake_core
Vgh gh 0 0
Iref 0 vref 150u
Rref vref 0 10k
Cvdd vdd vref 1p
