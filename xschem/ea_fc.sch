v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=FP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=FN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {IBP diode, 2 units of 0.5 uA
W=4 L=8 in strong inversion
for mirror accuracy; L=8 halves the
tail's rise with VDD against L=4} -20 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MR2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MT1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {tail, 8 units for 4 uA
(MT1 to MT8)} 580 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MT2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MT3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MT4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MT5 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MT6 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MT7 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l34 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2420 30 0 0 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2420 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MT8 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l38 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2720 30 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2720 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MB1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l42 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 3020 30 0 0 {name=l43 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 3020 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {1 unit, 0.5 uA
for the sink gate} 2980 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MB2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l46 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 3320 30 0 0 {name=l47 sig_type=std_logic lab=CASCN}
C {lab_pin.sym} 3320 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {1 unit, 0.5 uA
for the NMOS cascode gate} 3280 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MLP L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 530 0 0 {name=l51 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} 20 500 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {W=20 L=2.5 keeps VSG low at ss cold, so
MIRROR stays above FP, and vdsat near
0.08 V at ff hot. L=2.5 because the ss model
bin at L=2 has a negative eta0} -20 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MLN L=2.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l54 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 920 530 0 0 {name=l55 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 920 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {matches MLP} 880 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MKP L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l57 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} -20 750 0 0 {name=l58 sig_type=std_logic lab=CASCP}
C {lab_pin.sym} 20 780 0 0 {name=l59 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 750 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {W=8 L=1 in weak inversion, so the
load VSD is about VSG(MBP) - VSG(MKP)} -20 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MKN L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l61 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 880 750 0 0 {name=l62 sig_type=std_logic lab=CASCP}
C {lab_pin.sym} 920 780 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 750 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {matches MKP} 880 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MBP L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 500 0 0 {name=l66 sig_type=std_logic lab=CASCP}
C {lab_pin.sym} 1820 530 0 0 {name=l67 sig_type=std_logic lab=CASCP}
C {lab_pin.sym} 1820 500 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {W=0.5 L=4 in strong inversion,
VSG about 0.2 V above MKP,
which is the loads' VSD} 1780 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MBN3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l69 sig_type=std_logic lab=CASCP}
C {lab_pin.sym} 1780 750 0 0 {name=l70 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1820 780 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 750 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {sink unit, 0.5 uA for CASCP} 1780 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MIP1 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l73 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 1100 0 0 {name=l74 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 1130 0 0 {name=l75 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 1100 0 0 {name=l76 sig_type=std_logic lab=TAIL}
T {4 x W=20 L=2 a side (MIP1 to MIP4), 0.5 uA each.
The bias block copies this device, its density
and its body on TAIL. W=20 rather than 10 halves the
inversion level, so the DAC step drifts less hot and cold} -20 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 0 0 {name=MIP2 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 1100 0 0 {name=l78 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 1130 0 0 {name=l79 sig_type=std_logic lab=FP}
C {lab_pin.sym} 320 1100 0 0 {name=l80 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=MIP3 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l81 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 1100 0 0 {name=l82 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 1130 0 0 {name=l83 sig_type=std_logic lab=FP}
C {lab_pin.sym} 620 1100 0 0 {name=l84 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1100 0 0 {name=MIP4 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l85 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 1100 0 0 {name=l86 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 1130 0 0 {name=l87 sig_type=std_logic lab=FP}
C {lab_pin.sym} 920 1100 0 0 {name=l88 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1100 0 0 {name=MIN1 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l89 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1180 1100 0 0 {name=l90 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 1130 0 0 {name=l91 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1220 1100 0 0 {name=l92 sig_type=std_logic lab=TAIL}
T {matches MIP1 to MIP4} 1180 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1100 0 0 {name=MIN2 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l93 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1480 1100 0 0 {name=l94 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1520 1130 0 0 {name=l95 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1520 1100 0 0 {name=l96 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1100 0 0 {name=MIN3 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l97 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1780 1100 0 0 {name=l98 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1820 1130 0 0 {name=l99 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1820 1100 0 0 {name=l100 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1100 0 0 {name=MIN4 L=2 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l101 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2080 1100 0 0 {name=l102 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2120 1130 0 0 {name=l103 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2120 1100 0 0 {name=l104 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MCP L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l105 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -20 1500 0 0 {name=l106 sig_type=std_logic lab=CASCN}
C {lab_pin.sym} 20 1530 0 0 {name=l107 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 1500 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {W=8 L=4 in weak inversion.
L=4 for gm*ro, 3 dB above L=2,
with the folding pole above 20 MHz} -20 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MCN L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 1500 0 0 {name=l110 sig_type=std_logic lab=CASCN}
C {lab_pin.sym} 920 1530 0 0 {name=l111 sig_type=std_logic lab=FN}
C {lab_pin.sym} 920 1500 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {matches MCP} 880 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MBN2 L=12 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l113 sig_type=std_logic lab=CASCN}
C {lab_pin.sym} 1780 1500 0 0 {name=l114 sig_type=std_logic lab=CASCN}
C {lab_pin.sym} 1820 1530 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1500 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {W=0.5 L=12 in strong inversion
puts FP and FN 0.22 to 0.29 V up,
clear of the sinks' vdsat} 1780 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1500 0 0 {name=MBN1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 0 {name=l117 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 2680 1500 0 0 {name=l118 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 2720 1530 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1500 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {sink unit diode} 2680 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MSP1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l121 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 1900 0 0 {name=l122 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 20 1930 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1900 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {5 units of W=4 L=8 a side for 2.5 uA.
The 0.5 uA above the input current
keeps the cascodes on for any trim split} -20 1950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=MSP2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l125 sig_type=std_logic lab=FP}
C {lab_pin.sym} 280 1900 0 0 {name=l126 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 320 1930 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1900 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=MSP3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l129 sig_type=std_logic lab=FP}
C {lab_pin.sym} 580 1900 0 0 {name=l130 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 620 1930 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1900 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1900 0 0 {name=MSP4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l133 sig_type=std_logic lab=FP}
C {lab_pin.sym} 880 1900 0 0 {name=l134 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 920 1930 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1900 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=MSP5 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l137 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1180 1900 0 0 {name=l138 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1220 1930 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1900 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=MSN1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 0 {name=l141 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1480 1900 0 0 {name=l142 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1520 1930 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1900 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {matches MSP1 to MSP5} 1480 1950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=MSN2 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 0 {name=l145 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1780 1900 0 0 {name=l146 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 1820 1930 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1900 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1900 0 0 {name=MSN3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 0 {name=l149 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2080 1900 0 0 {name=l150 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 2120 1930 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1900 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1900 0 0 {name=MSN4 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 0 {name=l153 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2380 1900 0 0 {name=l154 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 2420 1930 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1900 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1900 0 0 {name=MSN5 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1870 0 0 {name=l157 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2680 1900 0 0 {name=l158 sig_type=std_logic lab=BIASN}
C {lab_pin.sym} 2720 1930 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 1900 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2400 0 0 {name=CWOUT m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2370 0 0 {name=l161 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 2430 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {OUT wire, estimate} -20 2450 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 2400 0 0 {name=CWFP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 2370 0 0 {name=l163 sig_type=std_logic lab=FP}
C {lab_pin.sym} 300 2430 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {FP wire, estimate} 280 2450 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 2400 0 0 {name=CWFN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 2370 0 0 {name=l165 sig_type=std_logic lab=FN}
C {lab_pin.sym} 600 2430 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {FN wire, estimate} 580 2450 0 0 0.25 0.25 {}
T {Extra sink current on FP raises OUT,
and on FN lowers it, as a higher INP would.} -400 400 0 0 0.3 0.3 {}
