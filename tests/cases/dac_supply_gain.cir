* Supply ends of a trim weight that rises 10 % from 1.62 to 1.98 V, 0.4 mV a code at 1.62 V
* expect range_1v62_mv 25.2 0.2
* expect range_1v98_mv 27.72 0.2
* expect range_supply_pct 10 0.5
.param vdd=1.8
.param supply_ends=1
* from_bench VDD Vpar Vends VCAL VC5 VC4 VC3 VC2 VC1 VC0 BT5 BT4 BT3 BT2 BT1 BT0
.subckt fake_dac supply t5 t4 t3 t2 t1 t0
Bty ty 0 V = 0.45 + 0.4m * (1 + 0.1 * (v(supply) - 1.62) / 0.36) * ((v(t5) > 0.8) * 32
+ + (v(t4) > 0.8) * 16 + (v(t3) > 0.8) * 8 + (v(t2) > 0.8) * 4 + (v(t1) > 0.8) * 2 + (v(t0) > 0.8))
Vtx tx 0 0.45
.ends
XDUT vdd trim5 trim4 trim3 trim2 trim1 trim0 fake_dac
