# bgr_core: Banba current-mode core
port VDD VSS G PC TX TY VREF

# M1 M2 M3 sources, eight units each
foreach branch {1 2 3} drain {s1 s2 s3} {
    for {set u 1} {$u <= 8} {incr u} {
        mos pfet_01v8_lvt M${branch}_$u 5 18 $drain G VDD VDD \
            "lvt W5 L18 unit, 8 a branch: 720 um2 a branch, since M2 against M1 is the largest source term of VREF's sigma"
    }
}

# cascodes
mos pfet_01v8_lvt M1C 8 1 x PC s1 VDD "W8 L1: low Vov cascode, keeps the source drains equal"
mos pfet_01v8_lvt M2C 8 1 y PC s2 VDD "W8 L1: as M1C"
mos pfet_01v8_lvt M3C 8 1 VREF PC s3 VDD "W8 L1: as M1C"

# cascode bias, tracks VDD
mos pfet_01v8_lvt M4_1 5 18 pcn G VDD VDD "two source units: a quarter of the branch current"
mos pfet_01v8_lvt M4_2 5 18 pcn G VDD VDD "two source units: a quarter of the branch current"
mos nfet_01v8 MN1 2 4 pcn pcn VSS VSS "W2 L4 diode"
mos nfet_01v8 MN2 2 4 PC pcn VSS VSS "W2 L4 mirror of MN1"
mos pfet_01v8_lvt MPC 1 16 PC PC VDD VDD "lvt W1 L16 diode: 0.31 V more VSG than the sources, so at ss_cold they keep 0.19 V above Vdsat and the cascodes 0.27 V"

# bipolars, Q2 as eight separate units
pnp Q1 VSS VSS x "one unit"
for {set u 1} {$u <= 8} {incr u} {
    pnp Q2_$u VSS VSS e2 "unit $u of eight, ratio 8"
}

# resistors, all units of 28.1 kOhm (L80); a stage of two units in parallel is 14.0 kOhm
pairs R1_ 2 y e2 "R1: one unit's value on 4 units, 28 kOhm for 1.9 uA PTAT"
pairs R2XA_ 7 x TX "R2a: 3.5 units' value on 14 units, since the tap ratio's mismatch is most of VREF's sigma"
pairs R2XB_ 13 TX VSS "R2b: 6.5 units' value on 26 units, tap 0.65 puts TX near 0.45 V"
pairs R2YA_ 7 y TY "R2a: as on the x side"
pairs R2YB_ 13 TY VSS "R2b: as on the x side"
pairs R3_ 13 VREF VSS "R3: 6.5 units' value on 26 units, 13/20 of R2 gives 0.8 V; pairs as R2, so the ratio holds at every corner"

# loop compensation on G, returned to VDD like the source gates
for {set u 1} {$u <= 4} {incr u} {
    mim CC_$u G VDD 22 22 "quarter of 3.9 pF: crossover below 0.6 MHz at ss_cold, bottom plate on VDD"
}

