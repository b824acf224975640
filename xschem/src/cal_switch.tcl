# cal_switch: run and calibration connections
port VDD VSS CAL CALB HOLD HOLDB G GH GHC OUT TX TY INP INN

# amplifier inputs: TY in run, TX in CAL; INN always on TX through a matching gate
mos nfet_01v8 MN1 1 0.5 INP CALB TY VSS "W1 L0.5: no DC current, L0.5 halves the charge kick"
mos pfet_01v8 MP1 1 0.5 INP CAL TY VDD "W1 L0.5 partner"
mos nfet_01v8 MN2 1 0.5 INP CAL TX VSS "W1 L0.5 as MN1"
mos pfet_01v8 MP2 1 0.5 INP CALB TX VDD "W1 L0.5 partner"
mos nfet_01v8 MN3 1 0.5 INN VDD TX VSS "always on, same leakage and charge as INP's path"
mos pfet_01v8 MP3 1 0.5 INN VSS TX VDD "always on partner"

# core gate: OUT in run, GH in CAL
mos nfet_01v8 MN4 2 0.15 G CALB OUT VSS "W2 L0.15: a few kOhm into about 6 pF"
mos pfet_01v8 MP4 4 0.15 G CAL OUT VDD "W4 L0.15 partner, G sits high"
mos nfet_01v8 MN5 2 0.15 G CAL GH VSS "W2 L0.15 as MN4"
mos pfet_01v8 MP5 4 0.15 G CALB GH VDD "W4 L0.15 partner"

# OUT preset before each decision, onto the copy of GH: the amplifier's unbalance pulls
# the copy, and the held core gate stays put
mos nfet_01v8 MN6 1 0.15 OUT HOLD GHC VSS "W1 L0.15: OUT is only tens of fF"
mos pfet_01v8 MP6 2 0.15 OUT HOLDB GHC VDD "W2 L0.15 partner"

wire CW1 G 20f
wire CW2 INP 5f
wire CW3 INN 5f
