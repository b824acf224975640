* The logic_cells bench on logic whose DONE never rises, which must fail
* expect_failure
.param vdd=1.8 target=40
* from_bench Vlevel Vtarget
Vpwr vpwr 0 1.8
Rsupply vpwr 0 900k
Vt5 trim5 0 1.8
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 1.8
Vt1 trim1 0 1.8
Vt0 trim0 0 1.8
Vcal cal 0 pwl(0 1.8 47.25u 1.8 47.26u 0)
Vdone done 0 0
Vcmp_clk cmp_clk 0 pulse(0 1.8 31.75u 10n 10n 480n 3u)
