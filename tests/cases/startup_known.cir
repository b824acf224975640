* Known power-up for the startup bench: release at 51 us, CAL falls 40 us and DONE 100 us later,
* VREF 2.5 % low at 100 us and 0.8 V from 110 us, code 37, 0.3 mV of input error, 50 uA of supply
* expect vref_v 0.8 0.01
* expect settle_pct 2.5 0.5
* expect vos_after_mv 0.3 0.5
* expect trim_code 37 0
* expect t_cal_us 40 0.5
* expect t_done_us 100 0.5
* expect idd_ua 50 0.5
.param vdd=1.8 tramp=50u trelease=51u
* from_bench Vpar VSUP RSUP
.subckt fake_ref
Vty ty 0 0.4503
Vtx tx 0 0.45
.ends
.subckt fake_top vdd vref done trim5 trim4 trim3 trim2 trim1 trim0
Xref fake_ref
Vcal cal 0 pwl(0 1.8 90.9u 1.8 91u 0)
Vdone done 0 pwl(0 0 150.9u 0 151u 1.8)
Vref vref 0 pwl(0 0 151u 0.78 161u 0.8)
Vt5 trim5 0 1.8
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 1.8
Vt1 trim1 0 0
Vt0 trim0 0 1.8
Rload vdd 0 35.998k
.ends
XDUT vdd vref done trim5 trim4 trim3 trim2 trim1 trim0 fake_top
