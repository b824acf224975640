v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/leafgen.tcl from xschem/src/bgr_core.tcl; edit that file.} -700 -200 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p_G lab=G}
C {iopin.sym} -600 120 0 0 {name=p_PC lab=PC}
C {iopin.sym} -600 160 0 0 {name=p_TX lab=TX}
C {iopin.sym} -600 200 0 0 {name=p_TY lab=TY}
C {iopin.sym} -600 240 0 0 {name=p_VREF lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1_1 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 30 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M1_2 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 350 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M1_3 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 670 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M1_4 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=s1}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 990 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M2_1 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=G}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 1310 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M2_2 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=G}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 1630 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=M2_3 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=G}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 1950 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=M2_4 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=G}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 2270 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M3_1 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 30 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=M3_2 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l37 sig_type=std_logic lab=s3}
C {lab_pin.sym} 300 260 0 0 {name=l38 sig_type=std_logic lab=G}
C {lab_pin.sym} 340 230 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 350 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 260 0 0 {name=M3_3 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l41 sig_type=std_logic lab=s3}
C {lab_pin.sym} 620 260 0 0 {name=l42 sig_type=std_logic lab=G}
C {lab_pin.sym} 660 230 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 260 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 670 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 260 0 0 {name=M3_4 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l45 sig_type=std_logic lab=s3}
C {lab_pin.sym} 940 260 0 0 {name=l46 sig_type=std_logic lab=G}
C {lab_pin.sym} 980 230 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 260 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {lvt W5 L18 unit, 4 a branch: Vov about 0.4 V and 360 um2 a branch, for 0.13 % between branches} 990 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 260 0 0 {name=M1C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 260 0 0 {name=l50 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1300 230 0 0 {name=l51 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1300 260 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {W8 L1: low Vov cascode, keeps the source drains equal} 1310 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 260 0 0 {name=M2C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l53 sig_type=std_logic lab=y}
C {lab_pin.sym} 1580 260 0 0 {name=l54 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1620 230 0 0 {name=l55 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1620 260 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {W8 L1: as M1C} 1630 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 260 0 0 {name=M3C L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l57 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1900 260 0 0 {name=l58 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1940 230 0 0 {name=l59 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1940 260 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {W8 L1: as M1C} 1950 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 260 0 0 {name=M4 L=18 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l61 sig_type=std_logic lab=pcn}
C {lab_pin.sym} 2220 260 0 0 {name=l62 sig_type=std_logic lab=G}
C {lab_pin.sym} 2260 230 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 260 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {one source unit: a quarter of the branch current} 2270 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l65 sig_type=std_logic lab=pcn}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=pcn}
C {lab_pin.sym} 20 550 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {W2 L4 diode} 30 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MN2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l69 sig_type=std_logic lab=PC}
C {lab_pin.sym} 300 520 0 0 {name=l70 sig_type=std_logic lab=pcn}
C {lab_pin.sym} 340 550 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {W2 L4 mirror of MN1} 350 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 520 0 0 {name=MPC L=8 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l73 sig_type=std_logic lab=PC}
C {lab_pin.sym} 620 520 0 0 {name=l74 sig_type=std_logic lab=PC}
C {lab_pin.sym} 660 490 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 520 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {lvt W1.2 L8 diode: 0.13 V more overdrive than the sources, so they keep about 0.5 V} 670 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 960 520 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 520 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 490 0 0 {name=l79 sig_type=std_logic lab=x}
T {one unit} 990 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 1280 520 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 490 0 0 {name=l82 sig_type=std_logic lab=e2}
T {unit 1 of eight, ratio 8} 1310 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 520 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 520 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 490 0 0 {name=l85 sig_type=std_logic lab=e2}
T {unit 2 of eight, ratio 8} 1630 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 1920 520 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 550 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 520 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 490 0 0 {name=l88 sig_type=std_logic lab=e2}
T {unit 3 of eight, ratio 8} 1950 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 2240 520 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 550 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 520 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 490 0 0 {name=l91 sig_type=std_logic lab=e2}
T {unit 4 of eight, ratio 8} 2270 560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 780 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l94 sig_type=std_logic lab=e2}
T {unit 5 of eight, ratio 8} 30 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 320 780 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 780 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 750 0 0 {name=l97 sig_type=std_logic lab=e2}
T {unit 6 of eight, ratio 8} 350 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 640 780 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 750 0 0 {name=l100 sig_type=std_logic lab=e2}
T {unit 7 of eight, ratio 8} 670 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/pnp_05v5.sym} 960 780 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 780 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 750 0 0 {name=l103 sig_type=std_logic lab=e2}
T {unit 8 of eight, ratio 8} 990 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 780 0 0 {name=R1_1 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 750 0 0 {name=l104 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 810 0 0 {name=l105 sig_type=std_logic lab=R1__1}
C {lab_pin.sym} 1260 780 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {R1: 2 units, 28 kOhm for 1.9 uA PTAT} 1310 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 780 0 0 {name=R1_2 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 750 0 0 {name=l107 sig_type=std_logic lab=R1__1}
C {lab_pin.sym} 1600 810 0 0 {name=l108 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1580 780 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {R1: 2 units, 28 kOhm for 1.9 uA PTAT} 1630 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1920 780 0 0 {name=R2XA_1 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 750 0 0 {name=l110 sig_type=std_logic lab=x}
C {lab_pin.sym} 1920 810 0 0 {name=l111 sig_type=std_logic lab=R2XA__1}
C {lab_pin.sym} 1900 780 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 1950 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2240 780 0 0 {name=R2XA_2 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 750 0 0 {name=l113 sig_type=std_logic lab=R2XA__1}
C {lab_pin.sym} 2240 810 0 0 {name=l114 sig_type=std_logic lab=R2XA__2}
C {lab_pin.sym} 2220 780 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 2270 820 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1040 0 0 {name=R2XA_3 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l116 sig_type=std_logic lab=R2XA__2}
C {lab_pin.sym} 0 1070 0 0 {name=l117 sig_type=std_logic lab=R2XA__3}
C {lab_pin.sym} -20 1040 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 30 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 1040 0 0 {name=R2XA_4 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 1010 0 0 {name=l119 sig_type=std_logic lab=R2XA__3}
C {lab_pin.sym} 320 1070 0 0 {name=l120 sig_type=std_logic lab=R2XA__4}
C {lab_pin.sym} 300 1040 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 350 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 640 1040 0 0 {name=R2XA_5 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1010 0 0 {name=l122 sig_type=std_logic lab=R2XA__4}
C {lab_pin.sym} 640 1070 0 0 {name=l123 sig_type=std_logic lab=R2XA__5}
C {lab_pin.sym} 620 1040 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 670 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 1040 0 0 {name=R2XA_6 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1010 0 0 {name=l125 sig_type=std_logic lab=R2XA__5}
C {lab_pin.sym} 960 1070 0 0 {name=l126 sig_type=std_logic lab=R2XA__6}
C {lab_pin.sym} 940 1040 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 990 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 1040 0 0 {name=R2XA_7 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1010 0 0 {name=l128 sig_type=std_logic lab=R2XA__6}
C {lab_pin.sym} 1280 1070 0 0 {name=l129 sig_type=std_logic lab=TX}
C {lab_pin.sym} 1260 1040 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 1310 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 1040 0 0 {name=R2XB_1 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1010 0 0 {name=l131 sig_type=std_logic lab=TX}
C {lab_pin.sym} 1600 1070 0 0 {name=l132 sig_type=std_logic lab=R2XB__1}
C {lab_pin.sym} 1580 1040 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 1630 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1920 1040 0 0 {name=R2XB_2 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1010 0 0 {name=l134 sig_type=std_logic lab=R2XB__1}
C {lab_pin.sym} 1920 1070 0 0 {name=l135 sig_type=std_logic lab=R2XB__2}
C {lab_pin.sym} 1900 1040 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 1950 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2240 1040 0 0 {name=R2XB_3 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 1010 0 0 {name=l137 sig_type=std_logic lab=R2XB__2}
C {lab_pin.sym} 2240 1070 0 0 {name=l138 sig_type=std_logic lab=R2XB__3}
C {lab_pin.sym} 2220 1040 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 2270 1080 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1300 0 0 {name=R2XB_4 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l140 sig_type=std_logic lab=R2XB__3}
C {lab_pin.sym} 0 1330 0 0 {name=l141 sig_type=std_logic lab=R2XB__4}
C {lab_pin.sym} -20 1300 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 30 1340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 1300 0 0 {name=R2XB_5 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 1270 0 0 {name=l143 sig_type=std_logic lab=R2XB__4}
C {lab_pin.sym} 320 1330 0 0 {name=l144 sig_type=std_logic lab=R2XB__5}
C {lab_pin.sym} 300 1300 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 350 1340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 640 1300 0 0 {name=R2XB_6 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1270 0 0 {name=l146 sig_type=std_logic lab=R2XB__5}
C {lab_pin.sym} 640 1330 0 0 {name=l147 sig_type=std_logic lab=R2XB__6}
C {lab_pin.sym} 620 1300 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 670 1340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 1300 0 0 {name=R2XB_7 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1270 0 0 {name=l149 sig_type=std_logic lab=R2XB__6}
C {lab_pin.sym} 960 1330 0 0 {name=l150 sig_type=std_logic lab=R2XB__7}
C {lab_pin.sym} 940 1300 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 990 1340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 1300 0 0 {name=R2XB_8 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1270 0 0 {name=l152 sig_type=std_logic lab=R2XB__7}
C {lab_pin.sym} 1280 1330 0 0 {name=l153 sig_type=std_logic lab=R2XB__8}
C {lab_pin.sym} 1260 1300 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 1310 1340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 1300 0 0 {name=R2XB_9 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1270 0 0 {name=l155 sig_type=std_logic lab=R2XB__8}
C {lab_pin.sym} 1600 1330 0 0 {name=l156 sig_type=std_logic lab=R2XB__9}
C {lab_pin.sym} 1580 1300 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 1630 1340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1920 1300 0 0 {name=R2XB_10 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1270 0 0 {name=l158 sig_type=std_logic lab=R2XB__9}
C {lab_pin.sym} 1920 1330 0 0 {name=l159 sig_type=std_logic lab=R2XB__10}
C {lab_pin.sym} 1900 1300 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 1950 1340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2240 1300 0 0 {name=R2XB_11 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 1270 0 0 {name=l161 sig_type=std_logic lab=R2XB__10}
C {lab_pin.sym} 2240 1330 0 0 {name=l162 sig_type=std_logic lab=R2XB__11}
C {lab_pin.sym} 2220 1300 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 2270 1340 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1560 0 0 {name=R2XB_12 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l164 sig_type=std_logic lab=R2XB__11}
C {lab_pin.sym} 0 1590 0 0 {name=l165 sig_type=std_logic lab=R2XB__12}
C {lab_pin.sym} -20 1560 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 30 1600 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 1560 0 0 {name=R2XB_13 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 1530 0 0 {name=l167 sig_type=std_logic lab=R2XB__12}
C {lab_pin.sym} 320 1590 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1560 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {R2b: 13 units, tap 0.65 puts TX near 0.45 V} 350 1600 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 640 1560 0 0 {name=R2YA_1 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1530 0 0 {name=l170 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 1590 0 0 {name=l171 sig_type=std_logic lab=R2YA__1}
C {lab_pin.sym} 620 1560 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 670 1600 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 1560 0 0 {name=R2YA_2 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1530 0 0 {name=l173 sig_type=std_logic lab=R2YA__1}
C {lab_pin.sym} 960 1590 0 0 {name=l174 sig_type=std_logic lab=R2YA__2}
C {lab_pin.sym} 940 1560 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 990 1600 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 1560 0 0 {name=R2YA_3 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1530 0 0 {name=l176 sig_type=std_logic lab=R2YA__2}
C {lab_pin.sym} 1280 1590 0 0 {name=l177 sig_type=std_logic lab=R2YA__3}
C {lab_pin.sym} 1260 1560 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 1310 1600 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 1560 0 0 {name=R2YA_4 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1530 0 0 {name=l179 sig_type=std_logic lab=R2YA__3}
C {lab_pin.sym} 1600 1590 0 0 {name=l180 sig_type=std_logic lab=R2YA__4}
C {lab_pin.sym} 1580 1560 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 1630 1600 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1920 1560 0 0 {name=R2YA_5 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1530 0 0 {name=l182 sig_type=std_logic lab=R2YA__4}
C {lab_pin.sym} 1920 1590 0 0 {name=l183 sig_type=std_logic lab=R2YA__5}
C {lab_pin.sym} 1900 1560 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 1950 1600 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2240 1560 0 0 {name=R2YA_6 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 1530 0 0 {name=l185 sig_type=std_logic lab=R2YA__5}
C {lab_pin.sym} 2240 1590 0 0 {name=l186 sig_type=std_logic lab=R2YA__6}
C {lab_pin.sym} 2220 1560 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 2270 1600 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 1820 0 0 {name=R2YA_7 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 0 {name=l188 sig_type=std_logic lab=R2YA__6}
C {lab_pin.sym} 0 1850 0 0 {name=l189 sig_type=std_logic lab=TY}
C {lab_pin.sym} -20 1820 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {R2a: 7 units} 30 1860 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 1820 0 0 {name=R2YB_1 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 1790 0 0 {name=l191 sig_type=std_logic lab=TY}
C {lab_pin.sym} 320 1850 0 0 {name=l192 sig_type=std_logic lab=R2YB__1}
C {lab_pin.sym} 300 1820 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 350 1860 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 640 1820 0 0 {name=R2YB_2 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 1790 0 0 {name=l194 sig_type=std_logic lab=R2YB__1}
C {lab_pin.sym} 640 1850 0 0 {name=l195 sig_type=std_logic lab=R2YB__2}
C {lab_pin.sym} 620 1820 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 670 1860 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 1820 0 0 {name=R2YB_3 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 960 1790 0 0 {name=l197 sig_type=std_logic lab=R2YB__2}
C {lab_pin.sym} 960 1850 0 0 {name=l198 sig_type=std_logic lab=R2YB__3}
C {lab_pin.sym} 940 1820 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 990 1860 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 1820 0 0 {name=R2YB_4 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1790 0 0 {name=l200 sig_type=std_logic lab=R2YB__3}
C {lab_pin.sym} 1280 1850 0 0 {name=l201 sig_type=std_logic lab=R2YB__4}
C {lab_pin.sym} 1260 1820 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 1310 1860 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 1820 0 0 {name=R2YB_5 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1790 0 0 {name=l203 sig_type=std_logic lab=R2YB__4}
C {lab_pin.sym} 1600 1850 0 0 {name=l204 sig_type=std_logic lab=R2YB__5}
C {lab_pin.sym} 1580 1820 0 0 {name=l205 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 1630 1860 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1920 1820 0 0 {name=R2YB_6 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1790 0 0 {name=l206 sig_type=std_logic lab=R2YB__5}
C {lab_pin.sym} 1920 1850 0 0 {name=l207 sig_type=std_logic lab=R2YB__6}
C {lab_pin.sym} 1900 1820 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 1950 1860 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2240 1820 0 0 {name=R2YB_7 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 1790 0 0 {name=l209 sig_type=std_logic lab=R2YB__6}
C {lab_pin.sym} 2240 1850 0 0 {name=l210 sig_type=std_logic lab=R2YB__7}
C {lab_pin.sym} 2220 1820 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 2270 1860 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 2080 0 0 {name=R2YB_8 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 0 {name=l212 sig_type=std_logic lab=R2YB__7}
C {lab_pin.sym} 0 2110 0 0 {name=l213 sig_type=std_logic lab=R2YB__8}
C {lab_pin.sym} -20 2080 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 30 2120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 2080 0 0 {name=R2YB_9 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 2050 0 0 {name=l215 sig_type=std_logic lab=R2YB__8}
C {lab_pin.sym} 320 2110 0 0 {name=l216 sig_type=std_logic lab=R2YB__9}
C {lab_pin.sym} 300 2080 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 350 2120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 640 2080 0 0 {name=R2YB_10 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 2050 0 0 {name=l218 sig_type=std_logic lab=R2YB__9}
C {lab_pin.sym} 640 2110 0 0 {name=l219 sig_type=std_logic lab=R2YB__10}
C {lab_pin.sym} 620 2080 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 670 2120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 2080 0 0 {name=R2YB_11 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 960 2050 0 0 {name=l221 sig_type=std_logic lab=R2YB__10}
C {lab_pin.sym} 960 2110 0 0 {name=l222 sig_type=std_logic lab=R2YB__11}
C {lab_pin.sym} 940 2080 0 0 {name=l223 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 990 2120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 2080 0 0 {name=R2YB_12 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 2050 0 0 {name=l224 sig_type=std_logic lab=R2YB__11}
C {lab_pin.sym} 1280 2110 0 0 {name=l225 sig_type=std_logic lab=R2YB__12}
C {lab_pin.sym} 1260 2080 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 1310 2120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 2080 0 0 {name=R2YB_13 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2050 0 0 {name=l227 sig_type=std_logic lab=R2YB__12}
C {lab_pin.sym} 1600 2110 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2080 0 0 {name=l229 sig_type=std_logic lab=VSS}
T {R2b: 13 units} 1630 2120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1920 2080 0 0 {name=R3_1 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 2050 0 0 {name=l230 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1920 2110 0 0 {name=l231 sig_type=std_logic lab=R3__1}
C {lab_pin.sym} 1900 2080 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 1950 2120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2240 2080 0 0 {name=R3_2 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 2050 0 0 {name=l233 sig_type=std_logic lab=R3__1}
C {lab_pin.sym} 2240 2110 0 0 {name=l234 sig_type=std_logic lab=R3__2}
C {lab_pin.sym} 2220 2080 0 0 {name=l235 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 2270 2120 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 2340 0 0 {name=R3_3 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2310 0 0 {name=l236 sig_type=std_logic lab=R3__2}
C {lab_pin.sym} 0 2370 0 0 {name=l237 sig_type=std_logic lab=R3__3}
C {lab_pin.sym} -20 2340 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 30 2380 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 2340 0 0 {name=R3_4 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 2310 0 0 {name=l239 sig_type=std_logic lab=R3__3}
C {lab_pin.sym} 320 2370 0 0 {name=l240 sig_type=std_logic lab=R3__4}
C {lab_pin.sym} 300 2340 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 350 2380 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 640 2340 0 0 {name=R3_5 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 2310 0 0 {name=l242 sig_type=std_logic lab=R3__4}
C {lab_pin.sym} 640 2370 0 0 {name=l243 sig_type=std_logic lab=R3__5}
C {lab_pin.sym} 620 2340 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 670 2380 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 2340 0 0 {name=R3_6 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 960 2310 0 0 {name=l245 sig_type=std_logic lab=R3__5}
C {lab_pin.sym} 960 2370 0 0 {name=l246 sig_type=std_logic lab=R3__6}
C {lab_pin.sym} 940 2340 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 990 2380 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1280 2340 0 0 {name=R3_7 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 2310 0 0 {name=l248 sig_type=std_logic lab=R3__6}
C {lab_pin.sym} 1280 2370 0 0 {name=l249 sig_type=std_logic lab=R3__7}
C {lab_pin.sym} 1260 2340 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 1310 2380 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1600 2340 0 0 {name=R3_8 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2310 0 0 {name=l251 sig_type=std_logic lab=R3__7}
C {lab_pin.sym} 1600 2370 0 0 {name=l252 sig_type=std_logic lab=R3__8}
C {lab_pin.sym} 1580 2340 0 0 {name=l253 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 1630 2380 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1920 2340 0 0 {name=R3_9 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 2310 0 0 {name=l254 sig_type=std_logic lab=R3__8}
C {lab_pin.sym} 1920 2370 0 0 {name=l255 sig_type=std_logic lab=R3__9}
C {lab_pin.sym} 1900 2340 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 1950 2380 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2240 2340 0 0 {name=R3_10 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2240 2310 0 0 {name=l257 sig_type=std_logic lab=R3__9}
C {lab_pin.sym} 2240 2370 0 0 {name=l258 sig_type=std_logic lab=R3__10}
C {lab_pin.sym} 2220 2340 0 0 {name=l259 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 2270 2380 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 2600 0 0 {name=R3_11 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 0 {name=l260 sig_type=std_logic lab=R3__10}
C {lab_pin.sym} 0 2630 0 0 {name=l261 sig_type=std_logic lab=R3__11}
C {lab_pin.sym} -20 2600 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 30 2640 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 320 2600 0 0 {name=R3_12 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 320 2570 0 0 {name=l263 sig_type=std_logic lab=R3__11}
C {lab_pin.sym} 320 2630 0 0 {name=l264 sig_type=std_logic lab=R3__12}
C {lab_pin.sym} 300 2600 0 0 {name=l265 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 350 2640 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 640 2600 0 0 {name=R3_13 L=40 model=res_xhigh_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 640 2570 0 0 {name=l266 sig_type=std_logic lab=R3__12}
C {lab_pin.sym} 640 2630 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 2600 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {R3: 13 units, 13/20 of R2 gives 0.8 V} 670 2640 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2600 0 0 {name=CC model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 2570 0 0 {name=l269 sig_type=std_logic lab=G}
C {lab_pin.sym} 960 2630 0 0 {name=l270 sig_type=std_logic lab=VDD}
T {3.9 pF MIM: crossover below 0.6 MHz at ss_cold, bottom plate on VDD} 990 2640 0 0 0.16 0.16 {}
C {devices/capa.sym} 1280 2600 0 0 {name=CW1 m=1 value=20f footprint=1206 device=wire}
C {lab_pin.sym} 1280 2570 0 0 {name=l271 sig_type=std_logic lab=G}
C {lab_pin.sym} 1280 2630 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {wire estimate} 1310 2640 0 0 0.16 0.16 {}
C {devices/capa.sym} 1600 2600 0 0 {name=CW2 m=1 value=10f footprint=1206 device=wire}
C {lab_pin.sym} 1600 2570 0 0 {name=l273 sig_type=std_logic lab=x}
C {lab_pin.sym} 1600 2630 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {wire estimate} 1630 2640 0 0 0.16 0.16 {}
C {devices/capa.sym} 1920 2600 0 0 {name=CW3 m=1 value=10f footprint=1206 device=wire}
C {lab_pin.sym} 1920 2570 0 0 {name=l275 sig_type=std_logic lab=y}
C {lab_pin.sym} 1920 2630 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {wire estimate} 1950 2640 0 0 0.16 0.16 {}
C {devices/capa.sym} 2240 2600 0 0 {name=CW4 m=1 value=10f footprint=1206 device=wire}
C {lab_pin.sym} 2240 2570 0 0 {name=l277 sig_type=std_logic lab=TX}
C {lab_pin.sym} 2240 2630 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {wire estimate} 2270 2640 0 0 0.16 0.16 {}
C {devices/capa.sym} 0 2860 0 0 {name=CW5 m=1 value=10f footprint=1206 device=wire}
C {lab_pin.sym} 0 2830 0 0 {name=l279 sig_type=std_logic lab=TY}
C {lab_pin.sym} 0 2890 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {wire estimate} 30 2900 0 0 0.16 0.16 {}
C {devices/capa.sym} 320 2860 0 0 {name=CW6 m=1 value=20f footprint=1206 device=wire}
C {lab_pin.sym} 320 2830 0 0 {name=l281 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 2890 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {wire estimate} 350 2900 0 0 0.16 0.16 {}
C {devices/capa.sym} 640 2860 0 0 {name=CW7 m=1 value=10f footprint=1206 device=wire}
C {lab_pin.sym} 640 2830 0 0 {name=l283 sig_type=std_logic lab=PC}
C {lab_pin.sym} 640 2890 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {wire estimate} 670 2900 0 0 0.16 0.16 {}
