* core_balance: bgr_core alone, G swept from a bench source, VREF where TY meets TX
XDUT vdd 0 g pc tx ty vref bgr_core

VDD vdd 0 dc {vdd}

* G through the amplifier's output resistance, PC from the core's own bias
VG gsource 0 dc 1.0
RG gsource g 100k

* The resistor model's behavioural body can give an operating point of gigavolts, so the
* taps are started near their values.
.nodeset v(tx)=0.44 v(ty)=0.44 v(vref)=0.8

.control
set num_threads=1
option rshunt=1e12
dc VG 0.2 2.0 5m
* TY - TX falls as G rises, so the first crossing from the high-current end is the balance
meas dc g_balance_v find v(g) when v(ty)=v(tx) cross=1
meas dc vref_v find v(vref) when v(ty)=v(tx) cross=1
meas dc tap_v find v(tx) when v(ty)=v(tx) cross=1
echo "g_balance_v = $&g_balance_v"
echo "vref_v = $&vref_v"
echo "tap_v = $&tap_v"
.endc
.end
