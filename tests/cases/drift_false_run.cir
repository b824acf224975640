* The drift bench on a part whose run-mode OUT ends 0.77 V below GH with VREF and GH in range, which must fail
* expect_failure
.param vdd=1.8 vos=0
* from_bench Vpar Voffset VCAL VT5 VT4 VT3 VT2 VT1 VT0
* branch probe: its unit as a plain 28.26 kOhm, carrying half the branch
* from_bench BIPROBE VIPROBE
RIPROBE iprobe 0 28.26k
VDD vdd 0 1.8
Vgh gh 0 1.0
* OUT far below GH in run mode, a false point of the loop
Bout out 0 V = v(cal) > 0.9 ? 0.2 : 0.23
Bref vref 0 V = 0.8 - 1u * (temper - 40) * (temper - 40)
Rload vref 0 1meg
