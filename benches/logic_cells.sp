* logic_cells: cal_sar on the kit's transistor-level cells, one search against a known code
.include $ROOT/build/logic/cal_sar.spice

* KLU is faster here than the default sparse solver. With the default trtol of 7 and
* reltol 1e-4 the counter gained four counts; trtol 1 keeps the flops exact.
.option klu trtol=1

* the comparator answers high while the code is below this, so the search ends one under it
.param target=40

* supplies
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* clock and reset, each through 1 kOhm
* The 5 ns clock edges are written as 0.5 ns pieces, so that each corner is a breakpoint.
* With a plain PULSE, ngspice crossed the ramp in 1.5 ns steps while the clock buffer
* switched inside one step, and the flops lost or repeated counts.
Vclk clk_source 0 PWL(0 0 250n 0
+ 250.5n {vdd*0.1} 251n {vdd*0.2} 251.5n {vdd*0.3} 252n {vdd*0.4} 252.5n {vdd*0.5} 253n {vdd*0.6} 253.5n {vdd*0.7} 254n {vdd*0.8} 254.5n {vdd*0.9} 255n {vdd*1}
+ 750n {vdd}
+ 750.5n {vdd*0.9} 751n {vdd*0.8} 751.5n {vdd*0.7} 752n {vdd*0.6} 752.5n {vdd*0.5} 753n {vdd*0.4} 753.5n {vdd*0.3} 754n {vdd*0.2} 754.5n {vdd*0.1} 755n {vdd*0}
+ 1250n 0) r=250n
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 2u 0 2.005u {vdd})
Rrst rst_source rst_n 1k

* comparator stand-in
Bcmp cmp_source 0 V = ((v(trim5) > 0.5 * vdd) * 32 + (v(trim4) > 0.5 * vdd) * 16 + (v(trim3) > 0.5 * vdd) * 8
+ + (v(trim2) > 0.5 * vdd) * 4 + (v(trim1) > 0.5 * vdd) * 2 + (v(trim0) > 0.5 * vdd) < target) ? vdd : 0
Rcmp cmp_source cmp 1k

Xlogic vpwr vgnd clk rst_n cmp trim5 trim4 trim3 trim2 trim1 trim0 cal hold cmp_clk done cal_sar

* next-stage loads
Ctrim5 trim5 0 10f
Ctrim4 trim4 0 10f
Ctrim3 trim3 0 10f
Ctrim2 trim2 0 10f
Ctrim1 trim1 0 10f
Ctrim0 trim0 0 10f
Ccal cal 0 10f
Chold hold 0 10f
Ccmp_clk cmp_clk 0 10f
Cdone done 0 10f

Vlevel supply_level 0 {vdd}
Vtarget target_code 0 {target}

.control
set num_threads=1
let supply = @vlevel[dc]
let half = supply / 2
save v(cal) v(done) v(cmp_clk) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vpwr)
tran 20n 71u

meas tran t_cal_fall when v(cal)=$&half fall=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_cmp_clk_first when v(cmp_clk)=$&half rise=1
meas tran t_cmp_clk_sixth when v(cmp_clk)=$&half rise=6
meas tran supply_current avg i(vpwr) from=66u to=71u

let last = length(time) - 1
let code = (v(trim5)[last] gt half) * 32 + (v(trim4)[last] gt half) * 16 + (v(trim3)[last] gt half) * 8
+ + (v(trim2)[last] gt half) * 4 + (v(trim1)[last] gt half) * 2 + (v(trim0)[last] gt half)
let t_cal_fall_us = t_cal_fall * 1e6
let t_done_us = t_done * 1e6
let t_cmp_clk_first_us = t_cmp_clk_first * 1e6
let t_cmp_clk_sixth_us = t_cmp_clk_sixth * 1e6
let supply_current_ua = -supply_current * 1e6

* Rising edge n after the release is at 1.25 + n us. CAL falls on edge 46 (2 synchroniser,
* 26 settle and 18 search clocks), DONE rises 16 clocks later on edge 62, and CMP_CLK rises
* at the falling edges 0.5 us after edges 30 and 45. Each edge may come up to 10 ns late.
let late = 0.01
let expected_code = @vtarget[dc] - 1
let failures = (code ne expected_code)
let failures = failures + ((t_cal_fall_us lt 47.25) or (t_cal_fall_us gt 47.25 + late))
let failures = failures + ((t_done_us lt 63.25) or (t_done_us gt 63.25 + late))
let failures = failures + ((t_cmp_clk_first_us lt 31.75) or (t_cmp_clk_first_us gt 31.75 + late))
let failures = failures + ((t_cmp_clk_sixth_us lt 46.75) or (t_cmp_clk_sixth_us gt 46.75 + late))

echo "code = $&code"
echo "t_cal_fall_us = $&t_cal_fall_us"
echo "t_done_us = $&t_done_us"
echo "t_cmp_clk_first_us = $&t_cmp_clk_first_us"
echo "t_cmp_clk_sixth_us = $&t_cmp_clk_sixth_us"
echo "supply_current_ua = $&supply_current_ua"
echo "failures = $&failures"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
