* cmp_sa check: decisions, resolution time, supply current and kickback

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/cmp_sa.spice
.temp 27
.param vsup=1.8

* The pmos pair needs about 0.4 V below VDD at ss -40 C, so the top common mode
* step is 1.45 V or VDD - 0.4 V, whichever is lower.
.param cmtop={min(1.45, vsup - 0.4)}

* A 1 mV decision is below the default reltol of 1e-3 on a 1 V node, and the
* solver then picks the sign. Keep reltol at 1e-5.
.option reltol=1e-5

* supplies, one per instance so the currents stay apart
vdd vdd 0 {vsup}
vdd2 vdd2 0 {vsup}
vddl vddl 0 {vsup}

* clock: a preset and 12 checked evaluations at 1 MHz, 20 us low, one more evaluation
vck1 ckd ck1 pulse(0 {vsup} 0.5u 1n 1n 0.499u 1u 13)
vck2 ck1 0 pulse(0 {vsup} 33.5u 1n 1n 0.499u 1u 1)
rck ckd ck 1k

* common mode 0.5, 1.0, cmtop, each with +1, -1, +30, -30 mV, after a -30 mV preset
* and followed by +1 mV at cmtop after the long reset
vcm cm 0 pwl(0 0.5 5020n 0.5 5030n 1.0 9020n 1.0 9030n {cmtop})
vhp inps cm pwl(0 -15m
+ 1020n -15m 1030n 0.5m 2020n 0.5m 2030n -0.5m 3020n -0.5m 3030n 15m 4020n 15m 4030n -15m
+ 5020n -15m 5030n 0.5m 6020n 0.5m 6030n -0.5m 7020n -0.5m 7030n 15m 8020n 15m 8030n -15m
+ 9020n -15m 9030n 0.5m 10020n 0.5m 10030n -0.5m 11020n -0.5m 11030n 15m 12020n 15m 12030n -15m
+ 33020n -15m 33030n 0.5m)
vhn cm inns pwl(0 -15m
+ 1020n -15m 1030n 0.5m 2020n 0.5m 2030n -0.5m 3020n -0.5m 3030n 15m 4020n 15m 4030n -15m
+ 5020n -15m 5030n 0.5m 6020n 0.5m 6030n -0.5m 7020n -0.5m 7030n 15m 8020n 15m 8030n -15m
+ 9020n -15m 9030n 0.5m 10020n 0.5m 10030n -0.5m 11020n -0.5m 11030n 15m 12020n 15m 12030n -15m
+ 33020n -15m 33030n 0.5m)

* comparator under test, inputs through 10 kOhm, Q into a kit inverter and wire
rinp inps inp 10k
rinn inns inn 10k
x1 vdd 0 inp inn ck q cmp_sa
xload q 0 0 vddl vddl qb sky130_fd_sc_hd__inv_1
cq q 0 10f

* kickback copy: INP2 is held on 40 fF, INN2 is a 20 kOhm, 10 pF bias node
* The bench switches precharge both inputs while CK is low and open 100 ns before
* CK rises, the way the amplifier output is released before the comparator fires.
vsw sw 0 pulse(1 0 0.4u 1n 1n 0.64u 1u)
ssp inps inp2 sw 0 swbench
ssn inns inn2 sw 0 swbench
cinp2 inp2 0 40f
rinn2 inns inn2 20k
cinn2 inn2 0 10p
x2 vdd2 0 inp2 inn2 ck q2 cmp_sa
xload2 q2 0 0 vddl vddl qb2 sky130_fd_sc_hd__inv_1
cq2 q2 0 10f
.model swbench sw(vt=0.5 vh=0.1 ron=100 roff=1e15)

.control
set num_threads=1
save v(vdd) v(cm) v(ck) v(q) v(q2) v(inp2) v(inn2) i(vdd)
tran 0.2n 34.2u 0 2n

meas tran vsupply find v(vdd) at=1u
let vmid = vsupply / 2
meas tran cm_top find v(cm) at=12u
let errors = 0
let tworst = 0
let kick = 0
let kickn = 0
let k = 0
while k lt 13
  let trise = 1.5u + k * 1u
  let expect = 1 - (k - 2 * floor(k / 2))
  if k eq 12
    let trise = 33.5u
    let expect = 1
  end
  let tbefore = trise - 5n
  let tlate = trise + 490n
  let thold = trise + 950n
  let tafter = trise + 515n

  * decision, hold through reset, resolution time
  meas tran tck when v(ck)=$&vmid rise=1 td=$&tbefore
  let tq = -1
  meas tran tq when v(q)=$&vmid cross=1 td=$&tck
  let tres = tq - tck
  if (tq lt 0) | (tres gt 490n)
    let tres = 500n
  end
  if tres gt tworst
    let tworst = tres
  end
  meas tran qlate find v(q) at=$&tlate
  let bad = abs((qlate gt vmid) - expect)
  if k lt 12
    meas tran qhold find v(q) at=$&thold
    let bad = bad + abs((qhold gt vmid) - expect)
  end
  if bad gt 0
    let errors = errors + 1
    echo "error at evaluation $&k: q = $&qlate"
  end

  * kickback on the held copy
  meas tran vpre find v(inp2) at=$&tbefore
  meas tran vtop max v(inp2) from=$&tbefore to=$&tafter
  meas tran vbot min v(inp2) from=$&tbefore to=$&tafter
  let kick = max(kick, max(vtop - vpre, vpre - vbot))
  meas tran vpren find v(inn2) at=$&tbefore
  meas tran vtopn max v(inn2) from=$&tbefore to=$&tafter
  meas tran vbotn min v(inn2) from=$&tbefore to=$&tafter
  let kickn = max(kickn, max(vtopn - vpren, vpren - vbotn))

  * the held copy must still get the 30 mV steps right
  if (k lt 12) & (k - 4 * floor(k / 4) gt 1)
    meas tran q2late find v(q2) at=$&tlate
    if abs((q2late gt vmid) - expect) gt 0
      let errors = errors + 1
      echo "error at evaluation $&k on the 40 fF copy: q2 = $&q2late"
    end
  end
  let k = k + 1
end

meas tran ibusy avg i(vdd) from=1.5u to=13.5u
meas tran iidle avg i(vdd) from=15u to=33u
let t_resolve_ns = tworst * 1e9
let iavg_ua = abs(ibusy) * 1e6
let iidle_ua = abs(iidle) * 1e6
let kick_mv = kick * 1e3
let kick_inn_mv = kickn * 1e3
print cm_top
print errors
print t_resolve_ns
print iavg_ua
print iidle_ua
print kick_mv
print kick_inn_mv
.endc

.end
