* Known noise for the noise bench: 10 kOhm and 15.915 nF on VREF (corner 1 kHz) at 27 C,
* 0.04051 uV from 0.1 to 10 Hz, 0.5070 uV from 10 Hz to 100 kHz, 9.104 nV/rtHz at 1 kHz
* expect vref_v 0.8 0.01
* expect noise_lf_uv 0.04051 2
* expect noise_hf_uv 0.5070 2
* expect density_1k_nv 9.104 1
.param vdd=1.8
* from_bench VDD
.subckt fake_core
Vty ty 0 0.4501
Vtx tx 0 0.45
.ends
XDUT fake_core
Vgh gh 0 1.0
Iref 0 vref 80u
Rref vref 0 10k
Cref vref 0 15.915n
* the supply reaches VREF only through a noiseless coupling, so that the input-referred
* noise has a finite gain to divide by
Cvdd vdd vref 1p
