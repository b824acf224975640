* A search that ends one code low, with CAL falling a clock early and DONE rising a clock late, for the
* logic_cells bench: three failed checks
* expect code 38 0
* expect t_cal_fall_us 46.255 0.001
* expect t_done_us 64.255 0.001
* expect failures 3 0
.param vdd=1.8 target=40
* from_bench Vlevel Vtarget
Vpwr vpwr 0 1.8
Rsupply vpwr 0 900k
Vt5 trim5 0 1.8
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 1.8
Vt1 trim1 0 1.8
Vt0 trim0 0 0
Vcal cal 0 pwl(0 1.8 46.25u 1.8 46.26u 0)
Vdone done 0 pwl(0 0 64.25u 0 64.26u 1.8)
Vcmp_clk cmp_clk 0 pulse(0 1.8 31.75u 10n 10n 480n 3u)
