* Known VREF for the drift bench: 0.8 V + 20 uV/K, and an OUT that stays above GH below code 40
* expect trim_code 39 0
* expect box_ppm 24.990 0.5
* expect vref_min_v 0.79866 0.01
* expect cal_ibranch_ua 4.3552 0.1
.param vdd=1.8 vos=0
* from_bench Vpar Voffset VCAL VT5 VT4 VT3 VT2 VT1 VT0
* branch probe: its unit as a plain 28.26 kOhm, carrying half the branch
* from_bench BIPROBE VIPROBE
RIPROBE iprobe 0 28.26k
VDD vdd 0 1.8
Vgh gh 0 1.0
* OUT at GH once CAL falls, as the run-mode loop holds it
Bout out 0 V = v(cal) < 0.9 ? 1.0 : ((v(trim5) > 0.9) * 32 + (v(trim4) > 0.9) * 16 + (v(trim3) > 0.9) * 8
+ + (v(trim2) > 0.9) * 4 + (v(trim1) > 0.9) * 2 + (v(trim0) > 0.9) < 40) ? 1.5 : 0.2
Bref vref 0 V = 0.8 + 20u * (temper - 27)
Rload vref 0 1meg
