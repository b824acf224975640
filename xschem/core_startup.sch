v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/leafgen.tcl from xschem/src/core_startup.tcl; edit that file.} -700 -200 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p_G lab=G}
C {iopin.sym} -600 120 0 0 {name=p_GH lab=GH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MS L=18 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {lvt W1.25 L18: 1/16 of a core branch} 30 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MR L=18 W=0.94 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=GH}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {lvt W0.94 L18: 0.75 of MS at the same gate, sets the release point above VEB/R2 cold} 350 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNR L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W1 L4 diode} 670 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W1 L4 mirror of MNR} 990 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MIP L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=start}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {W0.42 L2 inverter, sense is at a rail in steady state} 1310 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MIN L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=start}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {W0.42 L2 inverter} 1630 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MPD L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=start}
C {lab_pin.sym} 1940 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W1 L2: sinks tens of uA from G when starved, L2 for sub-nA leakage hot} 1950 40 0 0 0.16 0.16 {}
C {devices/capa.sym} 2240 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device=wire}
C {lab_pin.sym} 2240 -30 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2240 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {wire estimate} 2270 40 0 0 0.16 0.16 {}
