# trim_dac: unit currents steered between the folding nodes, top three bits as segments
port VDD VSS FP FN IREF B5 B4 B3 B2 B1 B0

# reference diode, 31 units
for {set u 1} {$u <= 31} {incr u} {
    mos nfet_01v8 MD_$u 4 16 IREF IREF VSS VSS "diode unit $u of 31: sets the unit at IREF/31, about 7.8 nA"
}

# B2 to B0: 2^i unit sinks, then a steering pair
for {set bit 0} {$bit <= 2} {incr bit} {
    for {set u 1} {$u <= (1 << $bit)} {incr u} {
        mos nfet_01v8 MU${bit}_$u 4 16 D$bit IREF VSS VSS "W4 L16 unit: 64 um2 for 1.2 % a unit in weak inversion"
    }
    mos nfet_01v8 MSN$bit 1 0.5 FN B$bit D$bit VSS "W1 L0.5 steer to FN when set: sinking from FN lowers OUT"
    mos nfet_01v8 MSP$bit 1 0.5 FP BN$bit D$bit VSS "W1 L0.5 steer to FP"
    mos pfet_01v8 MIP$bit 0.42 0.35 BN$bit B$bit VDD VDD "inverter, L0.35 for low leakage hot"
    mos nfet_01v8 MIN$bit 0.42 0.15 BN$bit B$bit VSS VSS "inverter"
}

# B5 to B3 as seven equal segments of 8 units, so that a carry into the top bits swaps
# at most 15 units and the mid-scale step keeps a sigma near 5 % of a step
for {set seg 1} {$seg <= 7} {incr seg} {
    for {set u 1} {$u <= 8} {incr u} {
        mos nfet_01v8 MS${seg}_$u 4 16 DS$seg IREF VSS VSS "W4 L16 unit"
    }
    mos nfet_01v8 MTN$seg 1 0.5 FN T$seg DS$seg VSS "W1 L0.5 steer to FN"
    mos nfet_01v8 MTP$seg 1 0.5 FP TN$seg DS$seg VSS "W1 L0.5 steer to FP"
    mos pfet_01v8 MTIP$seg 0.42 0.35 T$seg TN$seg VDD VDD "inverter, L0.35 for low leakage hot"
    mos nfet_01v8 MTIN$seg 0.42 0.15 T$seg TN$seg VSS VSS "inverter"
}

# thermometer decoder: segment k is on when B5 B4 B3 >= k, TNk is its complement
# TN1 = nor(B5, B4, B3)
mos pfet_01v8 MG1P1 0.42 0.35 t1a B5 VDD VDD "series pull-up"
mos pfet_01v8 MG1P2 0.42 0.35 t1b B4 t1a VDD "series pull-up"
mos pfet_01v8 MG1P3 0.42 0.35 TN1 B3 t1b VDD "series pull-up"
mos nfet_01v8 MG1N1 0.42 0.15 TN1 B5 VSS VSS "pull-down"
mos nfet_01v8 MG1N2 0.42 0.15 TN1 B4 VSS VSS "pull-down"
mos nfet_01v8 MG1N3 0.42 0.15 TN1 B3 VSS VSS "pull-down"

# TN2 = nor(B5, B4)
mos pfet_01v8 MG2P1 0.42 0.35 t2a B5 VDD VDD "series pull-up"
mos pfet_01v8 MG2P2 0.42 0.35 TN2 B4 t2a VDD "series pull-up"
mos nfet_01v8 MG2N1 0.42 0.15 TN2 B5 VSS VSS "pull-down"
mos nfet_01v8 MG2N2 0.42 0.15 TN2 B4 VSS VSS "pull-down"

# TN3 = not(B5 or (B4 and B3))
mos pfet_01v8 MG3P1 0.42 0.35 t3a B5 VDD VDD "pull-up"
mos pfet_01v8 MG3P2 0.42 0.35 TN3 B4 t3a VDD "pull-up"
mos pfet_01v8 MG3P3 0.42 0.35 TN3 B3 t3a VDD "pull-up"
mos nfet_01v8 MG3N1 0.42 0.15 TN3 B5 VSS VSS "pull-down"
mos nfet_01v8 MG3N2 0.42 0.15 TN3 B4 t3b VSS "series pull-down"
mos nfet_01v8 MG3N3 0.42 0.15 t3b B3 VSS VSS "series pull-down"

# TN4 = not(B5)
mos pfet_01v8 MG4P1 0.42 0.35 TN4 B5 VDD VDD "inverter"
mos nfet_01v8 MG4N1 0.42 0.15 TN4 B5 VSS VSS "inverter"

# TN5 = not(B5 and (B4 or B3))
mos pfet_01v8 MG5P1 0.42 0.35 TN5 B5 VDD VDD "pull-up"
mos pfet_01v8 MG5P2 0.42 0.35 t5a B4 VDD VDD "series pull-up"
mos pfet_01v8 MG5P3 0.42 0.35 TN5 B3 t5a VDD "series pull-up"
mos nfet_01v8 MG5N1 0.42 0.15 TN5 B5 t5b VSS "series pull-down"
mos nfet_01v8 MG5N2 0.42 0.15 t5b B4 VSS VSS "pull-down"
mos nfet_01v8 MG5N3 0.42 0.15 t5b B3 VSS VSS "pull-down"

# TN6 = nand(B5, B4)
mos pfet_01v8 MG6P1 0.42 0.35 TN6 B5 VDD VDD "pull-up"
mos pfet_01v8 MG6P2 0.42 0.35 TN6 B4 VDD VDD "pull-up"
mos nfet_01v8 MG6N1 0.42 0.15 TN6 B5 t6a VSS "series pull-down"
mos nfet_01v8 MG6N2 0.42 0.15 t6a B4 VSS VSS "series pull-down"

# TN7 = nand(B5, B4, B3)
mos pfet_01v8 MG7P1 0.42 0.35 TN7 B5 VDD VDD "pull-up"
mos pfet_01v8 MG7P2 0.42 0.35 TN7 B4 VDD VDD "pull-up"
mos pfet_01v8 MG7P3 0.42 0.35 TN7 B3 VDD VDD "pull-up"
mos nfet_01v8 MG7N1 0.42 0.15 TN7 B5 t7a VSS "series pull-down"
mos nfet_01v8 MG7N2 0.42 0.15 t7a B4 t7b VSS "series pull-down"
mos nfet_01v8 MG7N3 0.42 0.15 t7b B3 VSS VSS "series pull-down"

wire CW1 IREF 10f
wire CW2 FP 10f
wire CW3 FN 10f
