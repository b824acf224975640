# bias_bm: constant-gm bias, held core gate from a replica core, and the DAC reference
port VDD VSS IBP IREF GH GHC

# beta multiplier, PMOS copy of the amplifier input device
for {set u 1} {$u <= 2} {incr u} {
    mos pfet_01v8_lvt MA_$u 20 2 A A VDD VDD "input device unit: lvt W20 L2 at 0.5 uA, as in the amplifier; W20 halves the inversion level, so the DAC step moves less with temperature"
}
for {set u 1} {$u <= 16} {incr u} {
    mos pfet_01v8_lvt MB_$u 20 2 B A SB SB "unit $u of sixteen, K = 8; body on its source"
}
chain RB_ 4 VDD SB "RB: 4 units, 112 kOhm for about 1 uA"
mos nfet_01v8 MNA 2 4 A B VSS VSS "W2 L4 mirror"
mos nfet_01v8 MNB 2 4 B B VSS VSS "W2 L4 diode"

# start-up
mos pfet_01v8 MSW 0.5 16 START VSS VDD VDD "weak always-on pull-up, about 0.4 uA; W0.42 L20 has a bad ss bin when hot"
mos nfet_01v8 MSS 8 4 START hq VSS VSS "W8 L4 from hq, 1 uA: holds START low once running. On B it held START low through fast ramps, since the supply couples about 0.4 uA into MNB"
mos nfet_01v8 MSI 1 1 A START VSS VSS "W1 L1 injector into the PMOS gates"
mim CSU START VDD 10 10 "0.2 pF to VDD: START follows a fast supply ramp, so the injector fires before MSW alone could raise it"

# amplifier bias out
mos nfet_01v8 MNI 2 4 IBP B VSS VSS "W2 L4: 1 uA into the amplifier's diode"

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
mos nfet_01v8 MHT 16 4 htail hq VSS VSS "W16 L4 mirror: 2 uA tail, so GH slews about 70 mV/us into 30 pF"
mos nfet_01v8_lvt MHA 16 2 hda hy htail VSS "lvt W16 L2: low VGS, the inputs sit at 0.5 V when hot"
mos nfet_01v8_lvt MHB 16 2 GH hx htail VSS "lvt W16 L2, matches MHA"
mos pfet_01v8_lvt MHLA 4 8 hda hda VDD VDD "lvt W4 L8 load diode"
mos pfet_01v8_lvt MHLB 4 8 GH hda VDD VDD "lvt W4 L8 load"

# replica start-up: a source unit copy at GH against a current from A. The shortfall,
# mirrored forty times, pulls GH down and fades out as the units reach about half their
# run current, so it does not overshoot. Since A is PTAT, MHRP has a narrow window: at W8
# the replica rested at ss_cold with its pnps off (below VEB/R2), and at W14 the start-up
# still pulled against the amplifier at ff_hot and 125 C, which moved IREF with the supply.
mos pfet_01v8_lvt MHS 5 18 hsense GH VDD VDD "core source unit; shorter or narrower copies ran ahead of the units at ss_cold and left the replica resting with its pnps off"
mos nfet_01v8 MHSN 2 4 hsense hsense VSS VSS "W2 L4 diode"
mos nfet_01v8 MHSM 2 4 hstart hsense VSS VSS "W2 L4 mirror"
mos pfet_01v8_lvt MHRP 11 2 hstart A VDD VDD "lvt W11 L2: 0.55 of an MA unit, about 0.28 uA, PTAT"
mos nfet_01v8 MHDD 1 2 hstart hstart VSS VSS "W1 L2 diode, carries the shortfall"
mos nfet_01v8 MHPD 40 2 GH hstart VSS VSS "W40 L2 mirror at MHDD's own L; hstart sits near VSS once running"

# copy of GH for the amplifier preset, so that the amplifier's unbalance during HOLD
# never reaches the core's gate
mos pfet_01v8_lvt MGC_1 5 18 gc1 GH VDD VDD "two source units in series: half the unit current"
mos pfet_01v8_lvt MGC_2 5 18 gcn GH gc1 VDD "lower half of the stack"
mos nfet_01v8 MNC 2 4 gcn gcn VSS VSS "W2 L4 diode"
mos nfet_01v8 MNCG 2 4 GHC gcn VSS VSS "W2 L4 mirror"
mos pfet_01v8_lvt MGHC_1 5 18 gh1 GHC VDD VDD "series pair at half current: the VSG of one unit at full"
mos pfet_01v8_lvt MGHC_2 5 18 GHC GHC gh1 VDD "lower half of the stack"

# reference current to the DAC, cascoded so that it does not move with the supply
mos pfet_01v8_lvt MRG_1 4.4 18 RG GH VDD VDD "W4.4, two L18 in series: about 0.45 of the core unit current, 0.24 uA at tt"
mos pfet_01v8_lvt MRG_2 4.4 18 RC GH RG VDD "lower half of the L36 stack, the kit has no lvt above L20"
mos pfet_01v8_lvt MRC 8 1 IREF HPC RC VDD "cascode from the replica's bias"

wire CW1 GH 20f
wire CW2 IREF 10f
wire CW3 IBP 10f
wire CW4 GHC 10f
