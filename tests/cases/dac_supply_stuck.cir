* The dac bench on a loop that does not follow the code at 1.98 V, which must fail
* expect_failure
.param vdd=1.8
.param supply_ends=1
* from_bench VDD Vpar Vends VCAL VC5 VC4 VC3 VC2 VC1 VC0 BT5 BT4 BT3 BT2 BT1 BT0
.subckt fake_dac supply t5 t4 t3 t2 t1 t0
Bty ty 0 V = 0.45 + 0.4m * (v(supply) < 1.8) * ((v(t5) > 0.8) * 32
+ + (v(t4) > 0.8) * 16 + (v(t3) > 0.8) * 8 + (v(t2) > 0.8) * 4 + (v(t1) > 0.8) * 2 + (v(t0) > 0.8))
Vtx tx 0 0.45
.ends
XDUT vdd trim5 trim4 trim3 trim2 trim1 trim0 fake_dac
