# trim_dac: binary unit currents steered between the folding nodes
port VDD VSS FP FN IREF B5 B4 B3 B2 B1 B0

# reference diode, 30 units
for {set u 1} {$u <= 30} {incr u} {
    mos nfet_01v8 MD_$u 1 16 IREF IREF VSS VSS "diode unit $u of 30: sets the unit at IREF/30, about 7.7 nA"
}

# bits: 2^i unit sinks, then a steering pair
for {set bit 0} {$bit <= 5} {incr bit} {
    for {set u 1} {$u <= (1 << $bit)} {incr u} {
        mos nfet_01v8 MU${bit}_$u 1 16 D$bit IREF VSS VSS "W1 L16 unit: weak inversion, 16 um2 for matching"
    }
    mos nfet_01v8 MSN$bit 1 0.5 FN B$bit D$bit VSS "W1 L0.5 steer to FN when set: sinking from FN lowers OUT"
    mos nfet_01v8 MSP$bit 1 0.5 FP BN$bit D$bit VSS "W1 L0.5 steer to FP"
    mos pfet_01v8 MIP$bit 0.42 0.15 BN$bit B$bit VDD VDD "minimum inverter"
    mos nfet_01v8 MIN$bit 0.42 0.15 BN$bit B$bit VSS VSS "minimum inverter"
}

wire CW1 IREF 10f
wire CW2 FP 10f
wire CW3 FN 10f
