* A DC point with the replica's pnps off (hx 0.17 V) and VREF on TX: the bench must refuse to
* judge the transient against it
* expect_failure
.param tramp=50u vdd=1.8
* from_bench Vpar
Vibp ibp_load 0 0
Ibias 0 ibp_load dc 1u
Ipgh 0 pgh dc 77n
Vpgh pgh 0 0
Ipdac 0 pdac dc 1n
Vpdac pdac 0 0
Vgh gh 0 1.25
Vvref vref 0 0.11
Vtx tx 0 0.11
.subckt fake_bias
Vhx hx 0 dc 0.17
.ends
XB fake_bias
