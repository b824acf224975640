* Known VREF for the drift bench: a parabola with its top at 40 C, and OUT below GH at every code
* expect trim_code 0 0
* expect box_ppm 54.794 0.5
* expect vref_max_v 0.799975 0.001
.param vdd=1.8 vos=0
* from_bench Vpar Voffset VCAL VT5 VT4 VT3 VT2 VT1 VT0
* branch probe: its unit as a plain 28.26 kOhm, carrying half the branch
* from_bench BIPROBE VIPROBE
RIPROBE iprobe 0 28.26k
VDD vdd 0 1.8
Vgh gh 0 1.0
* OUT at GH once CAL falls, as the run-mode loop holds it
Bout out 0 V = v(cal) > 0.9 ? 0.2 : 1.0
Bref vref 0 V = 0.8 - 1u * (temper - 40) * (temper - 40)
Rload vref 0 1meg
