* Known step for the step bench: VREF from 0.8 V to 0.805 V at 31 us, 0.5 mV past it at 32 us
* expect step_mv 5 0.1
* expect overshoot_pct 10 0.5
* expect rise_us 0.9 0.5
.param vdd=1.8
* from_bench VDD VCAL VHOLD VT5 VT4 VT3 VT2 VT1 VT0
Vref vref 0 pwl(0 0.8 30u 0.8 31u 0.805 32u 0.8055 34u 0.805)
