* The budget bench on a part whose VREF jumps 0.7 V once the Q2 group is larger, in every run,
* which must fail
* expect_failure
.param vdd=1.8 unit=28k
* from_bench Vpar VCAL VHOLD VT5 VT4 VT3 VT2 VT1 VT0 VDD
* from_bench RSXA RSXB RSYA RSYB RS1 RS3 VRUNIT XRUNIT
.subckt sky130_fd_pr__res_xhigh_po_5p73 a b sub L=80
R1 a b {unit}
.ends
Bgh gh 0 V = v(vdd) - 0.7 - 1m * (31.5 - (32 * v(trim5) + 16 * v(trim4) + 8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(supply_level))
Bout out 0 V = v(vdd) - 0.7
.model fake_pmos pmos level=54
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b shift=0
Msky130_fd_pr__pfet_01v8_lvt d g s b fake_pmos W=5u L=18u delvto={shift}
.ends
.model fake_pnp pnp is=1e-17 bf=100
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e fake_pnp
.ends
.subckt fake_core vdd tx ty vref
* segments of stages of two units in parallel, each fed by a set current
Ix vdd x 2.5u
Rxa x tx {3.5 * unit}
Rxb tx 0 {6.5 * unit}
Iy vdd y 3.5u
Rya y ty {3.5 * unit}
Ryb ty 0 {6.5 * unit}
R1 y e2 {unit}
I1 e2 0 1u
R3 vref 0 {6.5 * unit}
* Source branches of eight diode-wired units at 4 uA, a lone unit at 0.5 uA as their reference,
* and a unit with 1 mV of threshold shift, so that each term reads in mV of threshold whatever
* the fake device's slope.
I1g g1 0 4u
I2g g2 0 4u
I3g g3 0 4u
Irg gr 0 0.5u
XMR gr gr vdd vdd sky130_fd_pr__pfet_01v8_lvt
Irs gs 0 0.5u
XMS gs gs vdd vdd sky130_fd_pr__pfet_01v8_lvt shift=1m
XM1_1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM1_2 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM1_3 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM1_4 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM1_5 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM1_6 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM1_7 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM1_8 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2_1 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2_2 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2_3 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2_4 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2_5 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2_6 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2_7 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2_8 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3_1 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3_2 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3_3 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3_4 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3_5 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3_6 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3_7 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3_8 g3 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
* cascodes, one unit each at 0.5 uA, against the same reference
I1c c1 0 0.5u
I2c c2 0 0.5u
I3c c3 0 0.5u
XM1C c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM2C c2 c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
XM3C c3 c3 vdd vdd sky130_fd_pr__pfet_01v8_lvt
* Q1 and the eight Q2 units at 1 uA a unit, and a lone reference unit
Ie1 vdd e1 1u
Ie2 vdd eq2 8u
Ier vdd er 1u
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 0 0 eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQR 0 0 er sky130_fd_pr__pnp_05v5_W3p40L3p40
* VREF: 0.8 V times R3's share, plus each group's term
Bvref 0 vref I = (0.8 + 1.8 * ((v(x) - v(tx)) / (2.5u * 3.5 * {unit}) - 1) + 2.1 * (v(tx) / (2.5u * 6.5 * {unit}) - 1)
+ + 1.7 * ((v(y) - v(ty)) / (2.5u * 3.5 * {unit}) - 1) + 2.4 * (v(ty) / (2.5u * 6.5 * {unit}) - 1)
+ + 0.4 * ((v(y) - v(e2)) / (1u * {unit}) - 1)
+ + 1m * (1.15 * (v(g1) - v(gr)) + 3.2 * (v(g2) - v(gr)) - 2.1 * (v(g3) - v(gr))) / (v(gs) - v(gr))
+ + 1m * (0.024 * (v(c1) - v(gr)) + 0.024 * (v(c2) - v(gr)) + 0.03 * (v(c3) - v(gr))) / (v(gs) - v(gr))
+ - 10 * (v(e1) - v(er)) + 4 * (v(eq2) - v(er))
+ + 0.7 * (v(er) - v(eq2) > 0.1m)) / (6.5 * {unit})
.ends
.subckt fake_ref vdd vss cal hold t5 t4 t3 t2 t1 t0 vref out gh
Xcore vdd tx ty vref fake_core
.ends
XDUT vdd 0 cal hold trim5 trim4 trim3 trim2 trim1 trim0 vref out gh fake_ref
