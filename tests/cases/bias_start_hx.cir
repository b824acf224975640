* The replica's hx 5 % high 20 us after the ramp with GH and the DAC line close, so that the
* largest error is hx's
* expect gh_err_pct 0.5 0.5
* expect hx_err_pct 5 0.5
* expect iref_err_pct 0.8 0.5
* expect replica_err_pct 5 0.5
.param tramp=1u vdd=1.62
* from_bench Vpar
Vibp ibp_load 0 0
Ibias 0 ibp_load dc 0.75u
Ipgh 0 pgh dc 0.47u pwl(0 0 1u 0.47u 21u 0.47235u 121u 0.47235u)
Vpgh pgh 0 0
Ipdac 0 pdac dc 8n pwl(0 0 1u 8n 21u 7.936n 121u 7.936n)
Vpdac pdac 0 0
Vgh gh 0 0.72
Vvref vref 0 0.8
Vtx tx 0 0.53
.subckt fake_bias
Vhx hx 0 dc 0.8 pwl(0 0 1u 0.8 21u 0.84 121u 0.84)
.ends
XB fake_bias
