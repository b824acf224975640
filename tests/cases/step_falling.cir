* Known falling step for the step bench: VREF from 0.8 V to 0.796 V at 32 us, 1 mV past it at 33 us; the overshoot is a size, the step keeps its sign
* expect step_mv -4 0.1
* expect overshoot_pct 25 0.5
* expect rise_us 1.8 0.5
.param vdd=1.8
* from_bench VDD VCAL VHOLD VT5 VT4 VT3 VT2 VT1 VT0
Vref vref 0 pwl(0 0.8 30u 0.8 32u 0.796 33u 0.795 35u 0.796)
