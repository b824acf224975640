* Known power-up for the bias_start bench: the beta-multiplier current 1.05 uA 20 us after the
* ramp and 1.00 uA at the end; against the DC point the source unit on GH is 3 % high, hx 2 % low
* and the DAC unit 2 % high 20 us after the ramp, back within 1 % 33.3 us and 35 us after it
* expect err_pct 5 0.5
* expect ibias_ua 1 0.5
* expect gh_err_pct 3 0.5
* expect hx_err_pct 2 0.5
* expect iref_err_pct 2 0.5
* expect replica_err_pct 3 0.5
* expect t_gh_us 33.33 0.5
* expect t_iref_us 35 0.5
* expect unit_gh_ua 0.5 0.1
* expect unit_dac_na 9 0.1
.param tramp=50u vdd=1.8
* from_bench Vpar
Vibp ibp_load 0 0
Ibias 0 ibp_load pwl(0 0 50u 0 60u 1.1u 70u 1.05u 100u 1.0u)
Ipgh 0 pgh dc 0.5u pwl(0 0 50u 0.4u 70u 0.515u 90u 0.5u 170u 0.5u)
Vpgh pgh 0 0
Ipdac 0 pdac dc 9n pwl(0 0 50u 5n 70u 9.18n 100u 9n 170u 9n)
Vpdac pdac 0 0
Vgh gh 0 1.0
Vvref vref 0 0.8
Vtx tx 0 0.45
.subckt fake_bias
Vhx hx 0 dc 0.7 pwl(0 0 50u 0.6 70u 0.686 100u 0.7 170u 0.7)
.ends
XB fake_bias
