* A bias that never starts: the same picoamps throughout, which must count as 100 % off
* expect err_pct 100 0.5
.param tramp=50u vdd=1.8
* from_bench Vpar
Vibp ibp_load 0 0
Ibias ibp_load 0 dc 2p
