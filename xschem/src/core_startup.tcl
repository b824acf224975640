# core_startup: holds G down until the core's Q1 carries current
port VDD VSS G TX VREF IBP

# VREF - TX is R3 times Q1's current (R3 equals the lower part of R2), zero with the pnps
# off at any branch current. The VREF side is eight times wider, so the compare trips at
# nVT ln 8 and more in moderate inversion, 0.10 to 0.26 V over corners and temperature.
mos pfet_01v8 MT 1 4 tail IBP VDD VDD "W1 L4 from the amplifier's bias: about 0.25 uA"
mos pfet_01v8_lvt MA 4 1 sa TX tail tail "lvt W4 L1 on TX, near weak inversion so that the W ratio sets the trip point"
for {set u 1} {$u <= 8} {incr u} {
    mos pfet_01v8_lvt MB_$u 4 1 VSS VREF tail tail "lvt W4 L1 on VREF, unit $u of eight"
}
mos nfet_01v8 MNA 1 4 sa sa VSS VSS "W1 L4 diode"
mos nfet_01v8 MNK 1 4 sense sa VSS VSS "W1 L4 mirror"
mos pfet_01v8 MH 1 8 sense IBP VDD VDD "W1 L8: half the tail, so sense is high while Q1 is starved"

# pull-down on G
mos nfet_01v8 MPD 0.42 8 gpd sense VSS VSS "W0.42 L8: about 6 uA from G when starved, above what the amplifier sources, and a slow enough pull on the held gate"
mos nfet_01v8 MPE 1 2 G clow gpd VSS "W1 L2 switch, open once the core carries more than its run current"

# With G far below its run value the core's top sits near VDD, TX and VREF both high and
# the pair's tail starved, which reads as a dark core; the second switch keeps the pull-down
# from holding G there.
mos pfet_01v8_lvt MC 1.25 18 ccn G VDD VDD "a quarter of a core source unit"
mos nfet_01v8 MCN 1 4 ccn ccn VSS VSS "W1 L4 diode"
mos nfet_01v8 MCM 1 4 clow ccn VSS VSS "W1 L4 mirror"
mos pfet_01v8 MCR 1 4 clow IBP VDD VDD "W1 L4 from the amplifier's bias: about 0.25 uA, so clow is high below 1.5 to 2.5 times the run current of a quarter unit"

wire CW1 sense 5f
