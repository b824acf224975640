* Known power-up for the startup bench: release at 51 us, CAL falls 40 us and DONE 56 us later,
* VREF 2.5 % low at DONE and at 100 us, 0.8 V from 101 us with a 200 uV peak-to-peak triangle at 1 MHz, VREF 0.7 V at the end of the ramp and 0.78 V from 70 us, code 37, 0.3 mV of input error, 50 uA of supply
* expect vref_v 0.8 0.01
* expect settle_pct 2.5 0.5
* expect vos_after_mv 0.3 0.5
* expect trim_code 37 0
* expect t_cal_us 40 0.5
* expect t_done_us 56 0.5
* expect done_error_pct 2.5 0.5
* expect ripple_uv 200 1
* expect dsettle_uv -20000 0.5
* expect idd_ua 50 0.5
* expect vref_held_min_v 0.7 0.05
* expect vref_held_max_v 0.7801 0.01
* expect vref_held_pct 12.5 0.05
.param vdd=1.8 tramp=50u trelease=51u vos=0
* from_bench Vpar Vramp Voffset VSUP RSUP Bdev
.subckt fake_ref
Vty ty 0 0.4503
Vtx tx 0 0.45
.ends
.subckt fake_top vdd vref done trim5 trim4 trim3 trim2 trim1 trim0
Xref fake_ref
Vcal cal 0 pwl(0 1.8 90.9u 1.8 91u 0)
Vdone done 0 pwl(0 0 106.9u 0 107u 1.8)
Vref vref_steps 0 pwl(0 0 50u 0.7 70u 0.78 151u 0.78 152u 0.8)
Vripple vref vref_steps pwl(0 0 0.25u 100u 0.75u -100u 1u 0) r=0
Vt5 trim5 0 1.8
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 1.8
Vt1 trim1 0 0
Vt0 trim0 0 1.8
Rload vdd 0 35.998k
.ends
XDUT vdd vref done trim5 trim4 trim3 trim2 trim1 trim0 fake_top
