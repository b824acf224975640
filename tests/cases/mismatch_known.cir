* Known sample for the mismatch bench: null between codes 39 and 40, 0.4 mV of input a code, VREF 1 mV a code
* expect trim_code 39 0
* expect vref_mv 789 0.01
* expect vos_after_mv -1.6 0.5
* expect vos_before_mv 1.2 0.5
* expect vref_before_mv 782 0.01
.param vdd=1.8
* from_bench Vpar VCAL VT5 VT4 VT3 VT2 VT1 VT0
* branch probe: its unit as a plain 28.26 kOhm, carrying half the branch
* from_bench BIPROBE VIPROBE
RIPROBE iprobe 0 28.26k
VDD vdd 0 1.8
Vgh gh 0 1.0
.subckt fake_sample t5 t4 t3 t2 t1 t0 vref out
Bcode code 0 V = (v(t5) > 0.9) * 32 + (v(t4) > 0.9) * 16 + (v(t3) > 0.9) * 8
+ + (v(t2) > 0.9) * 4 + (v(t1) > 0.9) * 2 + (v(t0) > 0.9)
Bout out 0 V = (v(code) < 40) ? 1.5 : 0.2
Bref vref 0 V = 0.75 + 1m * v(code)
Bty ty 0 V = 0.45 + 0.4m * (v(code) - 35)
Vtx tx 0 0.45
.ends
XDUT trim5 trim4 trim3 trim2 trim1 trim0 vref out fake_sample
