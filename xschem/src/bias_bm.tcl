# bias_bm: constant-gm bias, held core gate from a replica core, and the DAC reference
port VDD VSS IBP IREF GH GHC

# beta multiplier, PMOS copy of the amplifier input device
for {set u 1} {$u <= 2} {incr u} {
    mos pfet_01v8_lvt MA_$u 20 2 A A VDD VDD "input device unit: lvt W20 L2 at 0.5 uA, as in the amplifier; W20 halves the inversion level, so the DAC step moves less with temperature"
}
for {set u 1} {$u <= 16} {incr u} {
    mos pfet_01v8_lvt MB_$u 20 2 PB A SB SB "unit $u of sixteen, K = 8; body on its source"
}
chain RB_ 4 VDD SB "RB: 4 units, 112 kOhm for about 1 uA"
mos nfet_01v8 MNA 2 4 NA B VSS VSS "W2 L4 mirror"
mos nfet_01v8 MNB 2 4 NB B VSS VSS "W2 L4 diode"

# Cascodes hold the drains of MB, MNA, MNB and MNI still when the supply moves. Without
# them the current and the amplifier's gm rose 5 to 8 % from 1.62 to 1.98 V while IREF
# held, and the trim referred to the input fell by as much. The NMOS cascodes are lvt
# devices on the mirrors' own gate B.
mos pfet_01v8_lvt MBC 40 1 B PCB PB PB "lvt W40 L1 cascode of MB; body on its source"
mos nfet_01v8_lvt MNAC 4 2 A B NA VSS "lvt W4 L2 on B: MNA's drain sits 0.14 to 0.19 V up"
mos nfet_01v8_lvt MNBC 4 2 B B NB VSS "as MNAC"
mos nfet_01v8 MNP 2 4 NP B VSS VSS "W2 L4: copy for the PMOS cascode bias"
mos nfet_01v8_lvt MNPC 4 2 PCB B NP VSS "as MNAC"
mos pfet_01v8 MPCB 16 4 PCB PCB VDD VDD "W16 L4 regular-VT diode: MBC keeps 0.17 V or more at 1.62 V"
mos nfet_01v8 MSIC 1 2 PCB START VSS VSS "W1 L2: PCB carries nothing until B rises, so START pulls it down"

# start-up
mos pfet_01v8 MSW 0.5 16 START VSS VDD VDD "weak always-on pull-up, about 0.4 uA; W0.42 L20 has a bad ss bin when hot"
mos nfet_01v8 MSS 4 4 START B VSS VSS "W4 L4: twice MNB, holds START low once running"
mos nfet_01v8 MSI 1 1 A START VSS VSS "W1 L1 injector into the PMOS gates"

# amplifier bias out
mos nfet_01v8 MNI 2 4 NI B VSS VSS "W2 L4: 1 uA into the amplifier's diode"
mos nfet_01v8_lvt MNIC 4 2 IBP B NI VSS "as MNAC"

# replica core: the core's sources, cascodes, pnps and resistors, balanced by its own
# amplifier, so GH is the gate that gives the core its run current at any corner and supply
foreach branch {1 2} drain {hs1 hs2} {
    for {set u 1} {$u <= 8} {incr u} {
        mos pfet_01v8_lvt MH${branch}_$u 5 18 $drain GH VDD VDD "core source unit, eight a branch as in the core"
    }
}
mos pfet_01v8_lvt MH1C 8 1 hx HPC hs1 VDD "as the core's cascode"
mos pfet_01v8_lvt MH2C 8 1 hy HPC hs2 VDD "as the core's cascode"
pnp QH1 VSS VSS hx "one unit"
for {set u 1} {$u <= 8} {incr u} {
    pnp QH2_$u VSS VSS he2 "unit $u of eight"
}
chain RH1_ 1 hy he2 "R1: one unit, the core's value"
chain RH2X_ 10 hx VSS "R2: the core's value on a quarter of its area, without the tap"
chain RH2Y_ 10 hy VSS "R2: as RH2X"

# replica cascode bias, as the core's
mos pfet_01v8_lvt MH4_1 5 18 hpcn GH VDD VDD "core source unit"
mos pfet_01v8_lvt MH4_2 5 18 hpcn GH VDD VDD "core source unit"
mos nfet_01v8 MHN1 2 4 hpcn hpcn VSS VSS "W2 L4 diode"
mos nfet_01v8 MHN2 2 4 HPC hpcn VSS VSS "W2 L4 mirror"
mos pfet_01v8_lvt MHPC 1 16 HPC HPC VDD VDD "as the core's MPC"

# replica bias from the PMOS gate A: A carries eighteen wide gates, so one more does not slow
# the beta multiplier's start, where a load on its small NMOS gate B did
mos pfet_01v8_lvt MHQ 10 2 hq A VDD VDD "lvt W10 L2: half an MA unit, about 0.25 uA"
mos nfet_01v8 MHQN 2 4 hq hq VSS VSS "W2 L4 diode"

# replica amplifier: NMOS pair on hx and hy, loads on VDD so that both drains follow the
# supply as GH does and the balance does not move with it
mos nfet_01v8 MHT 16 4 htail hq VSS VSS "W16 L4 mirror: 2 uA tail, so the held gate settles within 1 % about 6 us after a 1 us ramp"
mos nfet_01v8_lvt MHA 8 2 hda hy htail VSS "lvt W8 L2: low VGS, the inputs sit at 0.5 V when hot"
mos nfet_01v8_lvt MHB 8 2 GH hx htail VSS "lvt W8 L2, matches MHA"
mos pfet_01v8_lvt MHLA 16 8 hda hda VDD VDD "lvt W16 L8 load diode"
mos pfet_01v8_lvt MHLB 16 8 GH hda VDD VDD "lvt W16 L8 load"

# replica start-up: pulls GH down until the replica's Q1 runs above a unit pnp biased from
# the beta multiplier. With its pnps off the replica is two plain resistors and its
# amplifier sees no error at any current, so the sense must be the pnp's own conduction.
mos pfet_01v8_lvt MHRB 5 2 hr A VDD VDD "lvt W5 L2: a quarter of an MA unit, about 0.12 uA, well under Q1's run current of 1.5 to 2.5 uA"
pnp QHR VSS VSS hr "reference unit, as QH1"
mos pfet_01v8_lvt MHST 8 2 hst A VDD VDD "lvt W8 L2 tail, about 0.2 uA"
mos pfet_01v8_lvt MHSA 8 1 VSS hx hst hst "lvt W8 L1 pair, body on the tail for headroom at ss_cold"
mos pfet_01v8_lvt MHSB 8 1 hsb hr hst hst "lvt W8 L1 pair"
mos nfet_01v8 MHSN 2 4 hsb hsb VSS VSS "W2 L4 diode"
mos nfet_01v8 MHSM 2 4 hsk hsb VSS VSS "W2 L4 mirror"
mos pfet_01v8_lvt MHSH 1 2 hsk A VDD VDD "lvt W1 L2, an eighth of the tail by size: at ss_cold the tail keeps only 0.28 V, so a half or a quarter left hsk near its threshold in run"
mos nfet_01v8 MHPD 1 2 hpd hsk VSS VSS "W1 L2 switch, L2 for low leakage hot"
mos nfet_01v8 MHPE 1 2 hpe hlow hpd VSS "W1 L2 switch, open once the replica carries more than its run current"
mos nfet_01v8 MHPI 16 4 GH hq hpe VSS "W16 L4 from hq: the pull-down is held near 4 uA, so GH passes the release point by tens of mV only"

# A replica at full current with hx far below hr is a false operating point of the resistor
# body, not a dark replica; the second switch keeps the start-up from holding GH there.
mos pfet_01v8_lvt MHC 1.25 18 hcn GH VDD VDD "a quarter of a source unit"
mos nfet_01v8 MHCN 1 4 hcn hcn VSS VSS "W1 L4 diode"
mos nfet_01v8 MHCM 1 4 hlow hcn VSS VSS "W1 L4 mirror"
mos pfet_01v8_lvt MHCR 10 2 hlow A VDD VDD "lvt W10 L2: about 0.25 uA, so hlow is high below 1.6 to 2.6 times the run current of a quarter unit"

# copy of GH for the amplifier preset, so that the amplifier's unbalance during HOLD
# never reaches the core's gate
mos pfet_01v8_lvt MGC_1 5 18 gc1 GH VDD VDD "two source units in series: half the unit current"
mos pfet_01v8_lvt MGC_2 5 18 gcn GH gc1 VDD "lower half of the stack"
mos nfet_01v8 MNC 2 4 gcn gcn VSS VSS "W2 L4 diode"
mos nfet_01v8 MNCG 2 4 GHC gcn VSS VSS "W2 L4 mirror"
mos pfet_01v8_lvt MGHC_1 5 18 gh1 GHC VDD VDD "series pair at half current: the VSG of one unit at full"
mos pfet_01v8_lvt MGHC_2 5 18 GHC GHC gh1 VDD "lower half of the stack"

# reference current to the DAC, cascoded so that it does not move with the supply
mos pfet_01v8_lvt MRG_1 4.56 18 RG GH VDD VDD "W4.56, two L18 in series: about 0.47 of the core unit current, 0.25 uA at tt, so the DAC step sits in the middle of its window"
mos pfet_01v8_lvt MRG_2 4.56 18 RC GH RG VDD "lower half of the L36 stack, the kit has no lvt above L20"
mos pfet_01v8_lvt MRC 8 1 IREF HPC RC VDD "cascode from the replica's bias"

# DAC reference pre-charge: the DAC's reference line carries about 40 pF of unit gates, which
# IREF alone charges in about 100 us. A follower from VDD lifts the line while eight copies
# of a DAC unit draw less than about 0.93 of their share of IREF. Its gate pk is clamped by a
# follower-like diode over two small diodes of a DAC unit's W/L, so the follower's drive
# falls off as the line nears the clamp and the line does not overshoot while pk turns.
for {set u 1} {$u <= 8} {incr u} {
    mos nfet_01v8 MPC_$u 4 16 pk IREF VSS VSS "DAC unit copy $u of eight: 8/31 of IREF once the line is up"
}
mos pfet_01v8_lvt MPT_1 1 18 pt1 GH VDD VDD "W1, two L18 in series: about 0.24 of IREF with its drain at pk, 0.93 of the copies' share"
mos pfet_01v8_lvt MPT_2 1 18 pk GH pt1 VDD "lower half of the stack"
mos nfet_01v8 MPK 2 1 pk pk pkm VSS "W2 L1 diode, as MPF"
for {set u 1} {$u <= 2} {incr u} {
    mos nfet_01v8 MPD_$u 1 4 pkm pkm VSS VSS "W1 L4 diode $u of two: a DAC unit's W/L on a sixteenth of its gate, so pk rises within about 1 us"
}
mos nfet_01v8 MPF 2 1 VDD pk IREF VSS "W2 L1 follower: several uA into the dark line, off once pk falls"

wire CW1 GH 20f
wire CW2 IREF 10f
wire CW3 IBP 10f
wire CW4 GHC 10f
