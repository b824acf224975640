* A bias that never starts: the same picoamps throughout, which must count as 100 % off, and a
* replica resting with its pnps off (hx 0.17 V, a source unit at 77 nA, the DAC line dark)
* against a running DC point, the DAC unit the largest error
* expect err_pct 100 0.5
* expect gh_err_pct 84.6 0.5
* expect hx_err_pct 75.71 0.5
* expect iref_err_pct 100 0.5
* expect replica_err_pct 100 0.5
* expect t_gh_us 120 0.5
* expect t_iref_us 120 0.5
.param tramp=50u vdd=1.8
* from_bench Vpar
Vibp ibp_load 0 0
Ibias ibp_load 0 dc 2p
Ipgh 0 pgh dc 0.5u pwl(0 0 50u 77n 170u 77n)
Vpgh pgh 0 0
Ipdac 0 pdac dc 9n pwl(0 0 170u 0)
Vpdac pdac 0 0
Vgh gh 0 1.0
Vvref vref 0 0.8
Vtx tx 0 0.45
.subckt fake_bias
Vhx hx 0 dc 0.7 pwl(0 0 50u 0.17 170u 0.17)
.ends
XB fake_bias
