v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/leafgen.tcl from xschem/src/cal_switch.tcl; edit that file.} -700 -200 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p_CAL lab=CAL}
C {iopin.sym} -600 120 0 0 {name=p_CALB lab=CALB}
C {iopin.sym} -600 160 0 0 {name=p_HOLD lab=HOLD}
C {iopin.sym} -600 200 0 0 {name=p_HOLDB lab=HOLDB}
C {iopin.sym} -600 240 0 0 {name=p_G lab=G}
C {iopin.sym} -600 280 0 0 {name=p_GH lab=GH}
C {iopin.sym} -600 320 0 0 {name=p_GHC lab=GHC}
C {iopin.sym} -600 360 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -600 400 0 0 {name=p_TX lab=TX}
C {iopin.sym} -600 440 0 0 {name=p_TY lab=TY}
C {iopin.sym} -600 480 0 0 {name=p_INP lab=INP}
C {iopin.sym} -600 520 0 0 {name=p_INN lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TY}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {W1 L0.5: no DC current, L0.5 halves the charge kick} 30 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=TY}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {W1 L0.5 partner} 350 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=TX}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W1 L0.5 as MN1} 670 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=TX}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {W1 L0.5 partner} 990 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=TX}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {always on, same leakage and charge as INP's path} 1310 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 sig_type=std_logic lab=TX}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {always on partner} 1630 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} 1900 0 0 0 {name=l26 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1940 30 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W2 L0.15: a few kOhm into about 6 pF} 1950 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=MP4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 sig_type=std_logic lab=G}
C {lab_pin.sym} 2220 0 0 0 {name=l30 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {W4 L0.15 partner, G sits high} 2270 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 290 0 0 {name=l35 sig_type=std_logic lab=GH}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {W2 L0.15 as MN4} 30 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=MP5 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l37 sig_type=std_logic lab=G}
C {lab_pin.sym} 300 260 0 0 {name=l38 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 340 230 0 0 {name=l39 sig_type=std_logic lab=GH}
C {lab_pin.sym} 340 260 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {W4 L0.15 partner} 350 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 260 0 0 {name=l42 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 660 290 0 0 {name=l43 sig_type=std_logic lab=GHC}
C {lab_pin.sym} 660 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {W1 L0.15: OUT is only tens of fF} 670 300 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 940 260 0 0 {name=l46 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 980 230 0 0 {name=l47 sig_type=std_logic lab=GHC}
C {lab_pin.sym} 980 260 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {W2 L0.15 partner} 990 300 0 0 0.16 0.16 {}
C {devices/capa.sym} 1280 260 0 0 {name=CW1 m=1 value=20f footprint=1206 device=wire}
C {lab_pin.sym} 1280 230 0 0 {name=l49 sig_type=std_logic lab=G}
C {lab_pin.sym} 1280 290 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {wire estimate} 1310 300 0 0 0.16 0.16 {}
C {devices/capa.sym} 1600 260 0 0 {name=CW2 m=1 value=5f footprint=1206 device=wire}
C {lab_pin.sym} 1600 230 0 0 {name=l51 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1600 290 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {wire estimate} 1630 300 0 0 0.16 0.16 {}
C {devices/capa.sym} 1920 260 0 0 {name=CW3 m=1 value=5f footprint=1206 device=wire}
C {lab_pin.sym} 1920 230 0 0 {name=l53 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1920 290 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {wire estimate} 1950 300 0 0 0.16 0.16 {}
