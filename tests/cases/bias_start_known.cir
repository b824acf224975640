* Known bias current for the bias_start bench: 1.05 uA at 20 us after the ramp, 1.00 uA at the end
* expect err_pct 5 0.5
* expect ibias_ua 1 0.5
.param tramp=50u vdd=1.8
* from_bench Vpar
Vibp ibp_load 0 0
Ibias 0 ibp_load pwl(0 0 50u 0 60u 1.1u 70u 1.05u 100u 1.0u)
