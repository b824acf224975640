v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -500 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -500 160 0 0 {name=p5 lab=CK}
C {iopin.sym} -500 200 0 0 {name=p6 lab=Q}
T {clock inverter and tail} -200 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=1 L=0.35: raises CKB for reset, L=0.35 cuts ff 125 C leakage} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCKN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {W=0.5: sharp CKB fall starts the evaluation} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MTAIL L=0.35 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=VDD}
T {W=2 L=0.35: small drop at 1.62 V, off-leakage in pA} 1140 45 0 0 0.15 0.15 {}
T {input pair and kickback dummies} -200 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MINP L=0.35 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=XA}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VDD}
T {LVT W=2 L=0.35: works to VDD-0.37 V at ss -40 C, about 12 mV offset sigma} -60 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MINN L=0.35 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l17 lab=XB}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 620 270 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=VDD}
T {matched to MINP} 540 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MDUP L=0.35 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l21 lab=CKB}
C {lab_pin.sym} 1180 300 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 1220 270 0 0 {name=l23 lab=CKB}
C {lab_pin.sym} 1220 300 0 0 {name=l24 lab=VDD}
T {W=0.6: its channel charge leaves as CKB falls and cancels the kick of MINP on INP} 1140 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MDUN L=0.35 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l25 lab=CKB}
C {lab_pin.sym} 1780 300 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 1820 270 0 0 {name=l27 lab=CKB}
C {lab_pin.sym} 1820 300 0 0 {name=l28 lab=VDD}
T {matched to MDUP} 1740 345 0 0 0.15 0.15 {}
T {regenerative latch} -200 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLPA L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l29 lab=OUTA}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=OUTB}
C {lab_pin.sym} 20 570 0 0 {name=l31 lab=XA}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=VDD}
T {W=1 L=0.35: off side sees full VDD, so long L for leakage} -60 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MLPB L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l33 lab=OUTB}
C {lab_pin.sym} 580 600 0 0 {name=l34 lab=OUTA}
C {lab_pin.sym} 620 570 0 0 {name=l35 lab=XB}
C {lab_pin.sym} 620 600 0 0 {name=l36 lab=VDD}
T {matched to MLPA} 540 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MLNA L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l37 lab=OUTA}
C {lab_pin.sym} 1180 600 0 0 {name=l38 lab=OUTB}
C {lab_pin.sym} 1220 630 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l40 lab=VSS}
T {W=0.5: regeneration, pulls the losing side low} 1140 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MLNB L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l41 lab=OUTB}
C {lab_pin.sym} 1780 600 0 0 {name=l42 lab=OUTA}
C {lab_pin.sym} 1820 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l44 lab=VSS}
T {matched to MLNA} 1740 645 0 0 0.15 0.15 {}
T {reset switches} -200 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MRXA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l45 lab=XA}
C {lab_pin.sym} -20 900 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 20 930 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l48 lab=VSS}
T {minimum: clears XA in a few ns} -60 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MRXB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l49 lab=XB}
C {lab_pin.sym} 580 900 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 620 930 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l52 lab=VSS}
T {matched to MRXA} 540 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MROA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l53 lab=OUTA}
C {lab_pin.sym} 1180 900 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 1220 930 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l56 lab=VSS}
T {minimum: clears OUTA in a few ns} 1140 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MROB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l57 lab=OUTB}
C {lab_pin.sym} 1780 900 0 0 {name=l58 lab=CKB}
C {lab_pin.sym} 1820 930 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 900 0 0 {name=l60 lab=VSS}
T {matched to MROA} 1740 945 0 0 0.15 0.15 {}
T {output inverters} -200 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MIAP L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l61 lab=RSTN}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=OUTA}
C {lab_pin.sym} 20 1170 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l64 lab=VDD}
T {W=1 against a 0.42 pull-down: high threshold ignores the common rise of OUTA and OUTB} -60 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MIAN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l65 lab=RSTN}
C {lab_pin.sym} 580 1200 0 0 {name=l66 lab=OUTA}
C {lab_pin.sym} 620 1230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l68 lab=VSS}
T {minimum, see MIAP} 540 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MIBP L=0.35 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l69 lab=SETN}
C {lab_pin.sym} 1180 1200 0 0 {name=l70 lab=OUTB}
C {lab_pin.sym} 1220 1170 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l72 lab=VDD}
T {matched to MIAP} 1140 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MIBN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l73 lab=SETN}
C {lab_pin.sym} 1780 1200 0 0 {name=l74 lab=OUTB}
C {lab_pin.sym} 1820 1230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l76 lab=VSS}
T {matched to MIAN} 1740 1245 0 0 0.15 0.15 {}
T {NAND set-reset latch} -200 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MQP1 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l77 lab=Q}
C {lab_pin.sym} -20 1500 0 0 {name=l78 lab=SETN}
C {lab_pin.sym} 20 1470 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l80 lab=VDD}
T {W=0.84: drives the flop, wire and 10 fF in a few ns} -60 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MQP2 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 580 1500 0 0 {name=l82 lab=QN}
C {lab_pin.sym} 620 1470 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 620 1500 0 0 {name=l84 lab=VDD}
T {W=0.84: holds Q high} 540 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MQN1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 1180 1500 0 0 {name=l86 lab=SETN}
C {lab_pin.sym} 1220 1530 0 0 {name=l87 lab=NQ}
C {lab_pin.sym} 1220 1500 0 0 {name=l88 lab=VSS}
T {W=0.84: stacked pull-down of Q} 1140 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MQN2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l89 lab=NQ}
C {lab_pin.sym} 1780 1500 0 0 {name=l90 lab=QN}
C {lab_pin.sym} 1820 1530 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 1500 0 0 {name=l92 lab=VSS}
T {W=0.84: stacked pull-down of Q} 1740 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MQNP1 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 0 {name=l93 lab=QN}
C {lab_pin.sym} 2380 1500 0 0 {name=l94 lab=RSTN}
C {lab_pin.sym} 2420 1470 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2420 1500 0 0 {name=l96 lab=VDD}
T {mirror of MQP1} 2340 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=MQNP2 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1530 0 0 {name=l97 lab=QN}
C {lab_pin.sym} 2980 1500 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 3020 1470 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 3020 1500 0 0 {name=l100 lab=VDD}
T {mirror of MQP2} 2940 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1500 0 0 {name=MQNN1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 0 {name=l101 lab=QN}
C {lab_pin.sym} 3580 1500 0 0 {name=l102 lab=RSTN}
C {lab_pin.sym} 3620 1530 0 0 {name=l103 lab=NQN}
C {lab_pin.sym} 3620 1500 0 0 {name=l104 lab=VSS}
T {mirror of MQN1} 3540 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1500 0 0 {name=MQNN2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1470 0 0 {name=l105 lab=NQN}
C {lab_pin.sym} 4180 1500 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 4220 1530 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 4220 1500 0 0 {name=l108 lab=VSS}
T {mirror of MQN2} 4140 1545 0 0 0.15 0.15 {}
T {wire loads} -200 1720 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1800 0 0 {name=CW1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 0 0 {name=l109 lab=CKB}
C {lab_pin.sym} 0 1830 0 0 {name=l110 lab=VSS}
T {wire estimate, CKB runs to tail, dummies and resets} -60 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1800 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1770 0 0 {name=l111 lab=OUTA}
C {lab_pin.sym} 600 1830 0 0 {name=l112 lab=VSS}
T {wire estimate} 540 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1800 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1770 0 0 {name=l113 lab=OUTB}
C {lab_pin.sym} 1200 1830 0 0 {name=l114 lab=VSS}
T {wire estimate} 1140 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 1800 1800 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1770 0 0 {name=l115 lab=Q}
C {lab_pin.sym} 1800 1830 0 0 {name=l116 lab=VSS}
T {wire estimate, Q to the cell edge} 1740 1845 0 0 0.15 0.15 {}
