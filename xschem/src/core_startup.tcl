# core_startup: holds G down until the pnps carry current
port VDD VSS G GH

# current compare, core copy against 0.8 of the held-gate copy
mos pfet_01v8_lvt MS 1.25 18 sense G VDD VDD "lvt W1.25 L18: 1/16 of a core branch"
mos pfet_01v8_lvt MR 0.94 18 ref GH VDD VDD "lvt W0.94 L18: 0.75 of MS at the same gate, sets the release point above VEB/R2 cold"
mos nfet_01v8 MNR 1 4 ref ref VSS VSS "W1 L4 diode"
mos nfet_01v8 MNS 1 4 sense ref VSS VSS "W1 L4 mirror of MNR"

# pull-down on G
mos pfet_01v8 MIP 0.42 2 start sense VDD VDD "W0.42 L2 inverter, sense is at a rail in steady state"
mos nfet_01v8 MIN 0.42 2 start sense VSS VSS "W0.42 L2 inverter"
mos nfet_01v8 MPD 1 2 G start VSS VSS "W1 L2: sinks tens of uA from G when starved, L2 for sub-nA leakage hot"

wire CW1 sense 5f
