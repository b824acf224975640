* The dac bench with no tap voltages, which must fail
* expect_failure
.param vdd=1.8
.param supply_ends=0
* from_bench VDD Vpar Vends VCAL VC5 VC4 VC3 VC2 VC1 VC0 BT5 BT4 BT3 BT2 BT1 BT0
Rdummy trim0 0 1k
