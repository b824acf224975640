* A core whose taps never meet: the bench must give no figure
* expect_failure
.param vdd=1.8
* from_bench VDD VG RG
.subckt bgr_core vdd vss g pc tx ty vref
Btx tx vss V = 0.45
Bty ty vss V = 0.47
Bref vref vss V = 0.3 + 0.5 * v(g)
Rpc pc vss 1meg
.ends
XDUT vdd 0 g pc tx ty vref bgr_core
