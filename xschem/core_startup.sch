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
C {iopin.sym} -600 120 0 0 {name=p_TX lab=TX}
C {iopin.sym} -600 160 0 0 {name=p_VREF lab=VREF}
C {iopin.sym} -600 200 0 0 {name=p_IBP lab=IBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {W1 L4 from the amplifier's bias: about 0.25 uA} 30 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MA L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=sa}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=TX}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=tail}
T {lvt W4 L1 on TX, near weak inversion so that the W ratio sets the trip point} 350 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MB_1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=tail}
T {lvt W4 L1 on VREF, unit 1 of eight} 670 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MB_2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=tail}
T {lvt W4 L1 on VREF, unit 2 of eight} 990 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MB_3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=tail}
T {lvt W4 L1 on VREF, unit 3 of eight} 1310 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MB_4 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=tail}
T {lvt W4 L1 on VREF, unit 4 of eight} 1630 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MB_5 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=tail}
T {lvt W4 L1 on VREF, unit 5 of eight} 1950 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=MB_6 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=tail}
T {lvt W4 L1 on VREF, unit 6 of eight} 2270 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MB_7 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=tail}
T {lvt W4 L1 on VREF, unit 7 of eight} 30 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=MB_8 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 260 0 0 {name=l38 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 340 230 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 260 0 0 {name=l40 sig_type=std_logic lab=tail}
T {lvt W4 L1 on VREF, unit 8 of eight} 350 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MNA L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l41 sig_type=std_logic lab=sa}
C {lab_pin.sym} 620 260 0 0 {name=l42 sig_type=std_logic lab=sa}
C {lab_pin.sym} 660 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {W1 L4 diode} 670 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MNK L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l45 sig_type=std_logic lab=sense}
C {lab_pin.sym} 940 260 0 0 {name=l46 sig_type=std_logic lab=sa}
C {lab_pin.sym} 980 290 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {W1 L4 mirror} 990 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=MH L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l49 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1260 260 0 0 {name=l50 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1300 230 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 260 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {W1 L8: half the tail, so sense is high while Q1 is starved} 1310 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MPD L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l53 sig_type=std_logic lab=gpd}
C {lab_pin.sym} 1580 260 0 0 {name=l54 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1620 290 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {W0.42 L8: about 6 uA from G when starved, above what the amplifier sources, and a slow enough pull on the held gate} 1630 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 0 {name=MPE L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l57 sig_type=std_logic lab=G}
C {lab_pin.sym} 1900 260 0 0 {name=l58 sig_type=std_logic lab=clow}
C {lab_pin.sym} 1940 290 0 0 {name=l59 sig_type=std_logic lab=gpd}
C {lab_pin.sym} 1940 260 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {W1 L2 switch, open once the core carries more than its run current} 1950 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 260 0 0 {name=MC L=18 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l61 sig_type=std_logic lab=ccn}
C {lab_pin.sym} 2220 260 0 0 {name=l62 sig_type=std_logic lab=G}
C {lab_pin.sym} 2260 230 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 260 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {a quarter of a core source unit} 2270 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MCN L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 sig_type=std_logic lab=ccn}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=ccn}
C {lab_pin.sym} 20 550 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {W1 L4 diode} 30 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MCM L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l69 sig_type=std_logic lab=clow}
C {lab_pin.sym} 300 520 0 0 {name=l70 sig_type=std_logic lab=ccn}
C {lab_pin.sym} 340 550 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {W1 L4 mirror} 350 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=MCR L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l73 sig_type=std_logic lab=clow}
C {lab_pin.sym} 620 520 0 0 {name=l74 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 660 490 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 520 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {W1 L4 from the amplifier's bias: about 0.25 uA, so clow is high below 1.5 to 2.5 times the run current of a quarter unit} 670 560 0 0 0.16 0.16 {}
C {devices/capa.sym} 960 520 0 0 {name=CW1 m=1 value=5f footprint=1206 device=wire}
C {lab_pin.sym} 960 490 0 0 {name=l77 sig_type=std_logic lab=sense}
C {lab_pin.sym} 960 550 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {wire estimate} 990 560 0 0 0.16 0.16 {}
