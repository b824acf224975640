* cal_sar on the kit's transistor-level cells: the circuit and its checks. flow/logic.mk
* writes one deck a corner in build/logic/ that states the kit's corner, the temperature,
* the supply and the netlist, then this file (make test-logic-spice).

* KLU is faster here than the default sparse solver. With the default trtol of 7 and
* reltol 1e-4 the counter gained four counts; trtol 1 keeps the flops exact.
.option klu reltol=1e-4 trtol=1

.param target=40

* supplies
Vpwr vpwr 0 {supply}
Vgnd vgnd 0 0

* clock and reset, each through 1 kOhm
* The 5 ns clock edges are written as 0.5 ns pieces, so that each corner is a breakpoint.
* With a plain PULSE, ngspice crossed the ramp in 1.5 ns steps while the clock buffer
* switched inside one step, and the flops lost or repeated counts.
Vclk clk_source 0 PWL(0 0 250n 0
+ 250.5n {supply*0.1} 251n {supply*0.2} 251.5n {supply*0.3} 252n {supply*0.4} 252.5n {supply*0.5} 253n {supply*0.6} 253.5n {supply*0.7} 254n {supply*0.8} 254.5n {supply*0.9} 255n {supply*1}
+ 750n {supply}
+ 750.5n {supply*0.9} 751n {supply*0.8} 751.5n {supply*0.7} 752n {supply*0.6} 752.5n {supply*0.5} 753n {supply*0.4} 753.5n {supply*0.3} 754n {supply*0.2} 754.5n {supply*0.1} 755n {supply*0}
+ 1250n 0) r=250n
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 2u 0 2.005u {supply})
Rrst rst_source rst_n 1k

* comparator stand-in
* cmp is high while the code on trim is below target, so the search ends at target - 1.
Bcmp cmp_source 0 V = ((v(trim5) > 0.9) * 32 + (v(trim4) > 0.9) * 16 + (v(trim3) > 0.9) * 8
+ + (v(trim2) > 0.9) * 4 + (v(trim1) > 0.9) * 2 + (v(trim0) > 0.9) < target) ? supply : 0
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

.control
set num_threads=1
save v(clk) v(rst_n) v(cmp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal) v(hold) v(cmp_clk) v(done) i(Vpwr)
tran 20n 65u

meas tran t_cal_fall when v(cal)=0.9 fall=1
meas tran t_done when v(done)=0.9 rise=1
meas tran t_cmp_clk_first when v(cmp_clk)=0.9 rise=1
meas tran t_cmp_clk_sixth when v(cmp_clk)=0.9 rise=6
meas tran supply_current avg i(Vpwr) from=60u to=65u

let last = length(time) - 1
let code = (v(trim5)[last] gt 0.9) * 32 + (v(trim4)[last] gt 0.9) * 16 + (v(trim3)[last] gt 0.9) * 8
+ + (v(trim2)[last] gt 0.9) * 4 + (v(trim1)[last] gt 0.9) * 2 + (v(trim0)[last] gt 0.9)
let t_cal_fall_us = t_cal_fall * 1e6
let t_done_us = t_done * 1e6
let t_cmp_clk_first_us = t_cmp_clk_first * 1e6
let t_cmp_clk_sixth_us = t_cmp_clk_sixth * 1e6
let supply_current_ua = -supply_current * 1e6
print code t_cal_fall_us t_done_us t_cmp_clk_first_us t_cmp_clk_sixth_us supply_current_ua
* ngspice's CPU time, read from /proc by a script; make runs this deck from the project's root
shell sh benches/cpu_time.sh

* Expected figures
* Rising edge n after the release is at 1.25 + n us. cal falls on edge 40 (2 synchroniser,
* 20 settle and 18 search clocks), done rises 16 clocks later on edge 56, and cmp_clk rises
* at the falling edges 0.5 us after edges 24 and 39.
let expected_code = 39
let late = 0.01

* One expression, so that a failed measure leaves ok at 0 instead of passing
let ok = 0
let ok = (code eq expected_code) and (t_cal_fall_us gt 41.25) and (t_cal_fall_us lt 41.25 + late) and (t_done_us gt 57.25) and (t_done_us lt 57.25 + late) and (t_cmp_clk_first_us gt 25.75) and (t_cmp_clk_first_us lt 25.75 + late) and (t_cmp_clk_sixth_us gt 40.75) and (t_cmp_clk_sixth_us lt 40.75 + late)
if ok
  echo cal_sar_tran: PASS
else
  echo cal_sar_tran: FAIL
end
.endc

.end
