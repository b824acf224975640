* startup: whole-circuit power-up, calibration and settling
.include $ROOT/spice/selfcal_ref.spice
.include $ROOT/spice/ref_analog.spice
.include $ROOT/build/logic/cal_sar_cosim.spice
.param tramp=50u
.param trelease={tramp + 1u}
* input offset of the amplifier (V), as a threshold shift of its input pair
.param vos=0

* Step control, measured on this bench (doc/design_notes.rst): the step is capped at 100 ns
* (tmax in the tran line), because with 250 ns the run fell into a false solution of the
* resistor's behavioural body after DONE. KLU solves this matrix in about 20 % less time.
.options klu

* supply through its package and grid resistance
VSUP vsup 0 pwl(0 0 {tramp} {vdd})
RSUP vsup vdd 2

* reset release 1 us after the ramp, clock at 1 MHz with 5 ns edges, both from 1 kOhm drivers
VRST rst_source 0 pwl(0 0 {trelease} 0 {trelease + 5n} {vdd})
RRST rst_source rst_n 1k
VCLK clk_source 0 pulse(0 {vdd} {tramp + 250n} 5n 5n 495n 1u)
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
Vramp ramp_end 0 {tramp}
Voffset offset_level 0 {vos}

* probe for the measures: VREF less 0.8 V, so that their seven digits resolve 1 nV
Bdev vref_dev 0 V = V(vref) - 0.8

.control
set num_threads=1

let trel = @vpar[dc]
let tramp_end = @vramp[dc]
let tsettle = trel + 100u
let tfinal = trel + 140u
let tstop = trel + 145u

* Input offset: the INP units' threshold shifts by +vos/2 and the INN units' by -vos/2, on
* top of the delvto that the kit already gives each device for its corner and mismatch, so
* a positive vos acts as though INP sat vos lower. The shift is read back from the devices.
let offset = @voffset[dc]
if offset ne 0
  let shift_inp = 0
  let shift_inn = 0
  foreach unit 1 2 3 4
    let before = @m.xdut.xref.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
    let after = before + offset / 2
    alter @m.xdut.xref.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&after
    let shift_inp = shift_inp + (@m.xdut.xref.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - before) / 4
    let before = @m.xdut.xref.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
    let after = before - offset / 2
    alter @m.xdut.xref.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&after
    let shift_inn = shift_inn + (@m.xdut.xref.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - before) / 4
  end
  let vos_in_mv = 1000 * (shift_inp - shift_inn)
  if abs(vos_in_mv - 1000 * offset) gt 1e-6
    echo "startup: the input pair took $&vos_in_mv mV of offset, not the one asked for"
    quit 1
  end
else
  let vos_in_mv = 0
end

save v(vdd) v(vref) v(vref_dev) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsup) v(xdut.xref.tx) v(xdut.xref.ty) v(xdut.cal)
* ngspice drops trtol to 1 for a circuit with XSPICE devices, which cost a third more CPU here
* for the same result; the analog part keeps the default of 7.
set xtrtol=7

* The part powers up from nothing, so the run starts from every node at 0 V (uic): the
* operating point at a 0 V supply is not unique with the resistor's behavioural body.
tran 100n $&tstop 0 100n uic

* VREF 100 us after release against its final value, the mean over 140 to 145 us (whole
* clock periods), so that a slow tail after the settling point shows. The signed difference
* and the peak-to-peak ripple in the final window are printed too, so that a settled figure
* can be told from two samples of one flat line.
meas tran dev_settle find v(vref_dev) at=$&tsettle
meas tran dev_final avg v(vref_dev) from=$&tfinal to=$&tstop
meas tran dev_max max v(vref_dev) from=$&tfinal to=$&tstop
meas tran dev_min min v(vref_dev) from=$&tfinal to=$&tstop
let vref_v = 0.8 + dev_final
let settle_pct = 100 * abs(dev_settle - dev_final) / vref_v
let dsettle_uv = 1e6 * (dev_settle - dev_final)
let ripple_uv = 1e6 * (dev_max - dev_min)

* residual offset at the amplifier inputs in run mode
meas tran vos_avg avg v(xdut.xref.ty) from=$&tfinal to=$&tstop
meas tran vtx_avg avg v(xdut.xref.tx) from=$&tfinal to=$&tstop
let vos_after_mv = 1000 * abs(vos_avg - vtx_avg)

* trim code and calibration times
meas tran t_cal when v(xdut.cal)=0.9 fall=1
meas tran t_done when v(done)=0.9 rise=1
meas tran dev_done find v(vref_dev) at=$&t_done
let done_error_pct = 100 * abs(dev_done - dev_final) / vref_v
* VREF while the macro is held, from the end of the ramp until CAL falls
meas tran held_min min v(vref) from=$&tramp_end to=$&t_cal
meas tran held_max max v(vref) from=$&tramp_end to=$&t_cal
let vref_held_pct = 100 * max(abs(held_min - 0.8), abs(held_max - 0.8)) / 0.8
let t_cal_us = (t_cal - trel) * 1e6
let t_done_us = (t_done - trel) * 1e6
foreach bit 5 4 3 2 1 0
  meas tran vb$bit avg v(trim$bit) from=$&tfinal to=$&tstop
end
let code = 32 * (vb5 gt 0.9) + 16 * (vb4 gt 0.9) + 8 * (vb3 gt 0.9) + 4 * (vb2 gt 0.9) + 2 * (vb1 gt 0.9) + (vb0 gt 0.9)

* supply current, calibrated and running
meas tran isup_avg avg i(vsup) from=$&tfinal to=$&tstop
let idd_ua = -1e6 * isup_avg

echo "vref_v = $&vref_v"
echo "settle_pct = $&settle_pct"
echo "dsettle_uv = $&dsettle_uv"
echo "ripple_uv = $&ripple_uv"
echo "vos_in_mv = $&vos_in_mv"
echo "vos_after_mv = $&vos_after_mv"
echo "trim_code = $&code"
echo "t_cal_us = $&t_cal_us"
echo "t_done_us = $&t_done_us"
echo "done_error_pct = $&done_error_pct"
echo "idd_ua = $&idd_ua"
echo "vref_held_min_v = $&held_min"
echo "vref_held_max_v = $&held_max"
echo "vref_held_pct = $&vref_held_pct"

* waveforms for the datasheet's power-up plot, on a 0.5 us grid, into the run folder
linearize v(vdd) v(vref) v(xdut.cal) v(done)
let points = floor(length(time) / 5)
let wave_time = vector(points)
let wave_vdd = vector(points)
let wave_vref = vector(points)
let wave_cal = vector(points)
let wave_done = vector(points)
let k = 0
while k lt points
  let wave_time[k] = time[5 * k]
  let wave_vdd[k] = v(vdd)[5 * k]
  let wave_vref[k] = v(vref)[5 * k]
  let wave_cal[k] = v(xdut.cal)[5 * k]
  let wave_done[k] = v(done)[5 * k]
  let k = k + 1
end
setscale wave_time
set wr_singlescale
set wr_vecnames
wrdata $inputdir/startup_wave.txt wave_vdd wave_vref wave_cal wave_done
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
