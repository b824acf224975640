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
mos nfet_01v8 MHT 2 4 htail hq VSS VSS "W2 L4 mirror: 0.25 uA tail"
mos nfet_01v8_lvt MHA 8 2 hda hy htail VSS "lvt W8 L2: low VGS, the inputs sit at 0.5 V when hot"
mos nfet_01v8_lvt MHB 8 2 GH hx htail VSS "lvt W8 L2, matches MHA"
mos pfet_01v8_lvt MHLA 2 8 hda hda VDD VDD "lvt W2 L8 load diode"
mos pfet_01v8_lvt MHLB 2 8 GH hda VDD VDD "lvt W2 L8 load"

# replica start-up: pulls GH down while a source unit copy carries less than an eighth
# of MHQ's current, about 6 % of its own
mos pfet_01v8_lvt MHS 5 18 hsense GH VDD VDD "core source unit"
mos nfet_01v8 MHR 1 16 hsense hq VSS VSS "W1 L16: an eighth of MHQN, which runs PTAT"
mos pfet_01v8 MHIP 0.42 2 hstart hsense VDD VDD "W0.42 L2 inverter"
mos nfet_01v8 MHIN 0.42 2 hstart hsense VSS VSS "W0.42 L2 inverter"
mos nfet_01v8 MHPD 1 2 GH hstart VSS VSS "W1 L2 pull-down, L2 for low leakage hot"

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

wire CW1 GH 20f
wire CW2 IREF 10f
wire CW3 IBP 10f
wire CW4 GHC 10f
