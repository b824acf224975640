# bias_bm: constant-gm bias, VBG/R reference current and held core gate
port VDD VSS IBP IREF GH

# beta multiplier, PMOS copy of the amplifier input device
for {set u 1} {$u <= 2} {incr u} {
    mos pfet_01v8_lvt MA_$u 10 2 A A VDD VDD "input device unit: lvt W10 L2 at 0.5 uA, as in the amplifier"
}
for {set u 1} {$u <= 16} {incr u} {
    mos pfet_01v8_lvt MB_$u 10 2 B A SB SB "unit $u of sixteen, K = 8; body on its source"
}
chain RB_ 8 VDD SB "RB: 8 units, 113 kOhm for about 1 uA"
mos nfet_01v8 MNA 2 4 A B VSS VSS "W2 L4 mirror"
mos nfet_01v8 MNB 2 4 B B VSS VSS "W2 L4 diode"

# start-up
mos pfet_01v8 MSW 0.5 16 START VSS VDD VDD "weak always-on pull-up, about 0.4 uA; W0.42 L20 has a bad ss bin when hot"
mos nfet_01v8 MSS 4 4 START B VSS VSS "W4 L4: twice MNB, holds START low once running"
mos nfet_01v8 MSI 1 1 A START VSS VSS "W1 L1 injector into the PMOS gates"

# amplifier bias out
mos nfet_01v8 MNI 2 4 IBP B VSS VSS "W2 L4: 1 uA into the amplifier's diode"

# VEB/R loop: M5 and M6 at equal current put VEB across RE
mos pfet_01v8_lvt M3V 16 2 D5 P2 VDD VDD "lvt W16 L2: weak inversion for headroom at ss_cold"
mos pfet_01v8_lvt M4V 16 2 P2 P2 VDD VDD "lvt W16 L2 diode"
mos nfet_01v8_lvt M5V 8 2 D5 D5 E VSS "lvt W8 L2 diode above the pnp"
mos nfet_01v8_lvt M6V 8 2 P2 D5 F VSS "lvt W8 L2, matches M5V"
pnp QV VSS VSS E "one unit"
chain RE_ 30 F VSS "RE: 30 units, 424 kOhm for 1.65 uA"
mos pfet_01v8_lvt MTR 0.5 2 D5 A VDD VDD "trickle of about 60 nA from the beta multiplier, starts the loop"

# reference current to the DAC, from the held gate
mos pfet_01v8_lvt MRG_1 2.2 18 RG GH VDD VDD "W2.2, two L18 in series: about 0.22 of the core unit current"
mos pfet_01v8_lvt MRG_2 2.2 18 IREF GH RG VDD "upper half of the L36 stack, the kit has no lvt above L20"

# held gate for the core, same mix
mos pfet_01v8_lvt MGP_1 10 2 SUM A VDD VDD "PTAT part, a copy of an MA unit"
mos pfet_01v8_lvt MGP_2 10 2 SUM A VDD VDD "PTAT part, a copy of an MA unit"
mos pfet_01v8_lvt MGV 8 2 SUM P2 VDD VDD "CTAT part, half of the loop current"
mos nfet_01v8 MNS 4 4 SUM SUM VSS VSS "W4 L4 diode"
mos nfet_01v8 MNG 4 4 GH SUM VSS VSS "W4 L4 mirror into the replica"
mos pfet_01v8_lvt MGH_1 5 18 GH GH VDD VDD "replica of a core source unit"
mos pfet_01v8_lvt MGH_2 5 18 GH GH VDD VDD "replica of a core source unit"

wire CW1 GH 20f
wire CW2 IREF 10f
wire CW3 IBP 10f
