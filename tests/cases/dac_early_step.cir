* Known trim law for the dac bench: 0.4 mV a code, 0.3 mV more at the first code
* expect lsb_mv 0.7 0.5
* expect lsb_min_mv 0.4 0.5
* expect range_mv 25.5 0.2
.param vdd=1.8
.param supply_ends=0
* from_bench VDD Vpar Vends VCAL VC5 VC4 VC3 VC2 VC1 VC0 BT5 BT4 BT3 BT2 BT1 BT0
.subckt fake_dac t5 t4 t3 t2 t1 t0
Bty ty 0 V = 0.45 + 0.4m * ((v(t5) > 0.9) * 32 + (v(t4) > 0.9) * 16 + (v(t3) > 0.9) * 8
+ + (v(t2) > 0.9) * 4 + (v(t1) > 0.9) * 2 + (v(t0) > 0.9)) + 0.3m * (v(t5) + v(t4) + v(t3) + v(t2) + v(t1) + v(t0) > 0.9)
Vtx tx 0 0.45
.ends
XDUT trim5 trim4 trim3 trim2 trim1 trim0 fake_dac
