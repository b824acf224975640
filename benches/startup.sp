* startup: whole-circuit power-up, calibration and settling
.include $ROOT/spice/selfcal_ref.spice
.include $ROOT/spice/ref_analog.spice
.include $ROOT/build/logic/cal_sar.spice
.param tramp=50u
.param trelease={tramp + 1u}

* supply through its package and grid resistance
VSUP vsup 0 pwl(0 0 {tramp} {vdd})
RSUP vsup vdd 2

* reset release 1 us after the ramp, clock at 1 MHz, both from 1 kOhm drivers
VRST rst_source 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vdd})
RRST rst_source rst_n 1k
* The clock's 5 ns edges are written as 0.5 ns pieces, so that each one is a breakpoint:
* with a plain pulse ngspice crosses an edge in 1.5 ns steps, the clock buffer switches
* inside one step, and the flops lose or repeat counts.
VCLK clk_source 0 pwl(0 0 {tramp + 250n} 0
+ {tramp + 250.5n} {vdd * 0.1} {tramp + 251n} {vdd * 0.2} {tramp + 251.5n} {vdd * 0.3} {tramp + 252n} {vdd * 0.4} {tramp + 252.5n} {vdd * 0.5} {tramp + 253n} {vdd * 0.6} {tramp + 253.5n} {vdd * 0.7} {tramp + 254n} {vdd * 0.8} {tramp + 254.5n} {vdd * 0.9} {tramp + 255n} {vdd * 1.0}
+ {tramp + 750n} {vdd}
+ {tramp + 750.5n} {vdd * 0.9} {tramp + 751n} {vdd * 0.8} {tramp + 751.5n} {vdd * 0.7} {tramp + 752n} {vdd * 0.6} {tramp + 752.5n} {vdd * 0.5} {tramp + 753n} {vdd * 0.4} {tramp + 753.5n} {vdd * 0.3} {tramp + 754n} {vdd * 0.2} {tramp + 754.5n} {vdd * 0.1} {tramp + 755n} {vdd * 0.0}
+ {tramp + 1250n} 0) r={tramp + 250n}
RCLK clk_source clk 1k

XDUT vdd 0 clk rst_n vref done trim5 trim4 trim3 trim2 trim1 trim0 selfcal_ref

* next stages: the ADC's reference buffer input on VREF, register inputs on the outputs
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLREF vref 0 200f
XLDONE done 0 0 vdd vdd done_b sky130_fd_sc_hd__inv_1
XLT5 trim5 0 0 vdd vdd trim5_b sky130_fd_sc_hd__inv_1
XLT4 trim4 0 0 vdd vdd trim4_b sky130_fd_sc_hd__inv_1
XLT3 trim3 0 0 vdd vdd trim3_b sky130_fd_sc_hd__inv_1
XLT2 trim2 0 0 vdd vdd trim2_b sky130_fd_sc_hd__inv_1
XLT1 trim1 0 0 vdd vdd trim1_b sky130_fd_sc_hd__inv_1
XLT0 trim0 0 0 vdd vdd trim0_b sky130_fd_sc_hd__inv_1

Vpar release_time 0 {trelease}

.control
set num_threads=1

let trel = @vpar[dc]
let tsettle = trel + 100u
let tstop = trel + 150u
let tidd = trel + 130u
save v(vref) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsup) v(xdut.xref.tx) v(xdut.xref.ty) v(xdut.cal) v(vdd)
tran 100n $&tstop 0 250n

* VREF at 100 us after release against its final value
meas tran v_settle find v(vref) at=$&tsettle
meas tran vref_v avg v(vref) from=$&tidd to=$&tstop
let settle_pct = 100 * abs(v_settle - vref_v) / vref_v

* residual offset at the amplifier inputs in run mode
meas tran vos_avg avg v(xdut.xref.ty) from=$&tidd to=$&tstop
meas tran vtx_avg avg v(xdut.xref.tx) from=$&tidd to=$&tstop
let vos_after_mv = 1000 * abs(vos_avg - vtx_avg)

* trim code and calibration times
meas tran t_cal when v(xdut.cal)=0.9 fall=1
meas tran t_done when v(done)=0.9 rise=1
meas tran v_done find v(vref) at=$&t_done
let done_error_pct = 100 * abs(v_done - vref_v) / vref_v
let t_cal_us = (t_cal - trel) * 1e6
let t_done_us = (t_done - trel) * 1e6
foreach bit 5 4 3 2 1 0
  meas tran vb$bit avg v(trim$bit) from=$&tidd to=$&tstop
end
let code = 32 * (vb5 gt 0.9) + 16 * (vb4 gt 0.9) + 8 * (vb3 gt 0.9) + 4 * (vb2 gt 0.9) + 2 * (vb1 gt 0.9) + (vb0 gt 0.9)

* supply current, calibrated and running
meas tran isup_avg avg i(vsup) from=$&tidd to=$&tstop
let idd_ua = -1e6 * isup_avg

echo "vref_v = $&vref_v"
echo "settle_pct = $&settle_pct"
echo "vos_after_mv = $&vos_after_mv"
echo "trim_code = $&code"
echo "t_cal_us = $&t_cal_us"
echo "t_done_us = $&t_done_us"
echo "done_error_pct = $&done_error_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
