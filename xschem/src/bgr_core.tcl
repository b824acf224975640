# bgr_core: Banba current-mode core
port VDD VSS G PC TX TY VREF

# M1 M2 M3 sources, four units each
foreach branch {1 2 3} drain {s1 s2 s3} {
    for {set u 1} {$u <= 4} {incr u} {
        mos pfet_01v8_lvt M${branch}_$u 5 18 $drain G VDD VDD \
            "lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches"
    }
}

# cascodes
mos pfet_01v8_lvt M1C 8 1 x PC s1 VDD "W8 L1: low Vov cascode, keeps the source drains equal"
mos pfet_01v8_lvt M2C 8 1 y PC s2 VDD "W8 L1: as M1C"
mos pfet_01v8_lvt M3C 8 1 VREF PC s3 VDD "W8 L1: as M1C"

# cascode bias, tracks VDD
mos pfet_01v8_lvt M4 5 18 pcn G VDD VDD "one source unit: a quarter of the branch current"
mos nfet_01v8 MN1 2 4 pcn pcn VSS VSS "W2 L4 diode"
mos nfet_01v8 MN2 2 4 PC pcn VSS VSS "W2 L4 mirror of MN1"
mos pfet_01v8_lvt MPC 1.2 8 PC PC VDD VDD "lvt W1.2 L8 diode: 0.13 V more overdrive than the sources, so they keep about 0.5 V"

# bipolars, Q2 as eight separate units
pnp Q1 VSS VSS x "one unit"
for {set u 1} {$u <= 8} {incr u} {
    pnp Q2_$u VSS VSS e2 "unit $u of eight, ratio 8"
}

# resistors, all units of 14.1 kOhm
chain R1_ 2 y e2 "R1: 2 units, 28 kOhm for 1.9 uA PTAT"
chain R2XA_ 7 x TX "R2a: 7 units"
chain R2XB_ 13 TX VSS "R2b: 13 units, tap 0.65 puts TX near 0.45 V"
chain R2YA_ 7 y TY "R2a: 7 units"
chain R2YB_ 13 TY VSS "R2b: 13 units"
chain R3_ 13 VREF VSS "R3: 13 units, 13/20 of R2 gives 0.8 V"

# loop compensation on G, returned to VDD like the source gates
mim CC G VDD 44 44 "3.9 pF MIM: crossover below 0.6 MHz at ss_cold, bottom plate on VDD"

# wire estimates
wire CW1 G 20f
wire CW2 x 10f
wire CW3 y 10f
wire CW4 TX 10f
wire CW5 TY 10f
wire CW6 VREF 20f
wire CW7 PC 10f
