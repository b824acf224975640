# core_startup: holds G down until the core's Q1 carries current
port VDD VSS G TX VREF IBP

# VREF - TX is R3 times Q1's current (R3 equals the lower part of R2), zero with the pnps
# off at any branch current. The VREF side is eight times wider, so the compare trips at
# nVT ln 8 and more in moderate inversion, 0.10 to 0.26 V over corners and temperature.
# The pull-down acts only on current that the VREF side carries, so a starved tail (TX
# and VREF both high) leaves it off.
mos pfet_01v8 MT 1 4 tail IBP VDD VDD "W1 L4 from the amplifier's bias: about 0.25 uA"
mos pfet_01v8_lvt MA 4 1 VSS TX tail tail "lvt W4 L1 on TX, near weak inversion so that the W ratio sets the trip point"
for {set u 1} {$u <= 8} {incr u} {
    mos pfet_01v8_lvt MB_$u 4 1 sb VREF tail tail "lvt W4 L1 on VREF, unit $u of eight"
}
mos nfet_01v8 MNB 1 4 sb sb VSS VSS "W1 L4 diode"
mos nfet_01v8 MNK 1 4 sense sb VSS VSS "W1 L4 mirror"
mos pfet_01v8 MH 1 8 sense IBP VDD VDD "W1 L8: half the tail, so sense is low while the VREF side takes most of it"

# pull-down on G
mos pfet_01v8 MIP 0.42 2 start sense VDD VDD "W0.42 L2 inverter"
mos nfet_01v8 MIN 0.42 2 start sense VSS VSS "W0.42 L2 inverter"
mos nfet_01v8 MPD 0.42 8 G start VSS VSS "W0.42 L8: about 6 uA from G when starved, above what the amplifier sources, and a slow enough pull on the held gate"

wire CW1 sense 5f
