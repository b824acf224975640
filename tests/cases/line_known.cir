* Known supply law for the line bench: VREF 2 mV/V, input error 0.1 mV/V, OUT following VDD,
* 12.5 uA in the VREF branch, DAC reference 12.5 uA times (1 + 0.05/V x VDD)
* expect dvref_mv 0.72 0.5
* expect gain_db 80 0.2
* expect trim_code 63 0
* expect cal_ibranch_ua 12.5 1
* expect iref_line_pct 1.6651 1
* expect iref_ua 13.625 1
.param vdd=1.8
* from_bench Vpar VCAL VT5 VT4 VT3 VT2 VT1 VT0 VDD
* from_bench BIPROBE VIPROBE
* the probe unit carries half of the 12.5 uA branch
IIPROBE iprobe 0 6.25u
Vgh gh 0 0.5
Bout out 0 V = v(vdd) - 0.7
Bref vref 0 V = 0.8 + 2m * (v(vdd) - 1.8)
.model known_clm nmos level=1 kp=100u vto=0.3 lambda=0.05
.subckt known_sloped d
Vg g 0 0.8
Msky130_fd_pr__pfet_01v8_lvt d g 0 0 known_clm W=10u L=10u
.ends
.subckt fake_bias vdd
Xmrc vdd known_sloped
.ends
.subckt fake_taps vdd
Bty ty 0 V = 0.45 + 0.1m * (v(vdd) - 1.8)
Vtx tx 0 0.45
Xbias vdd fake_bias
.ends
XDUT vdd fake_taps
