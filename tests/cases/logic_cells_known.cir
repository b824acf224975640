* Known search for the logic_cells bench: code 39, CAL falling at 47.25 us and DONE rising at 63.25 us (each crossing
* half the supply 5 ns later), CMP_CLK rising every 3 us from 31.75 us, 2 uA of supply
* expect code 39 0
* expect t_cal_fall_us 47.255 0.001
* expect t_done_us 63.255 0.001
* expect t_cmp_clk_first_us 31.755 0.001
* expect t_cmp_clk_sixth_us 46.755 0.001
* expect supply_current_ua 2 0.1
* expect failures 0 0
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
Vdone done 0 pwl(0 0 63.25u 0 63.26u 1.8)
Vcmp_clk cmp_clk 0 pulse(0 1.8 31.75u 10n 10n 480n 3u)
