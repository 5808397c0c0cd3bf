v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp_latch, written by bhaws schematic from preamp_latch_params.tcl; do not edit} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -80 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -200 40 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 160 0 0 {name=p7 lab=VSS}
C {preamp.sym} 0 0 0 0 {name=xpreamp}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l8 lab=INP}
C {devices/lab_pin.sym} -80 20 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l10 lab=OP}
C {devices/lab_pin.sym} 80 20 0 1 {name=l11 lab=ON}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 0 80 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MS L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l14 lab=LT}
C {devices/lab_pin.sym} 220 0 0 0 {name=l15 lab=CLK}
C {devices/lab_pin.sym} 260 30 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M2A L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l18 lab=P}
C {devices/lab_pin.sym} 460 0 0 0 {name=l19 lab=OP}
C {devices/lab_pin.sym} 500 30 0 1 {name=l20 lab=LT}
C {devices/lab_pin.sym} 500 0 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2B L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l22 lab=Q}
C {devices/lab_pin.sym} 700 0 0 0 {name=l23 lab=ON}
C {devices/lab_pin.sym} 740 30 0 1 {name=l24 lab=LT}
C {devices/lab_pin.sym} 740 0 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M3A L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l26 lab=LON}
C {devices/lab_pin.sym} 940 0 0 0 {name=l27 lab=LOP}
C {devices/lab_pin.sym} 980 30 0 1 {name=l28 lab=P}
C {devices/lab_pin.sym} 980 0 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3B L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l30 lab=LOP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 lab=LON}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l32 lab=Q}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M4A L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l34 lab=LON}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l35 lab=LOP}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M4B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l38 lab=LOP}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l39 lab=LON}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M5A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l42 lab=LON}
C {devices/lab_pin.sym} -20 240 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 20 210 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 20 240 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 240 0 0 {name=M5B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 1 {name=l46 lab=LOP}
C {devices/lab_pin.sym} 220 240 0 0 {name=l47 lab=CLK}
C {devices/lab_pin.sym} 260 210 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 260 240 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 240 0 0 {name=M6A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l50 lab=P}
C {devices/lab_pin.sym} 460 240 0 0 {name=l51 lab=CLK}
C {devices/lab_pin.sym} 500 210 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 500 240 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=M6B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l54 lab=Q}
C {devices/lab_pin.sym} 700 240 0 0 {name=l55 lab=CLK}
C {devices/lab_pin.sym} 740 210 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 740 240 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=MIA_P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 1 {name=l58 lab=DP}
C {devices/lab_pin.sym} 940 240 0 0 {name=l59 lab=LON}
C {devices/lab_pin.sym} 980 210 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 980 240 0 1 {name=l61 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MIA_N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l62 lab=DP}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l63 lab=LON}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 240 0 0 {name=MIB_P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l66 lab=DN}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l67 lab=LOP}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1460 240 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=MIB_N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l70 lab=DN}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l71 lab=LOP}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MSA_P1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l74 lab=SA}
C {devices/lab_pin.sym} -20 480 0 0 {name=l75 lab=DN}
C {devices/lab_pin.sym} 20 450 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 480 0 0 {name=MSA_P2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 510 0 1 {name=l78 lab=OUTP}
C {devices/lab_pin.sym} 220 480 0 0 {name=l79 lab=OUTN}
C {devices/lab_pin.sym} 260 450 0 1 {name=l80 lab=SA}
C {devices/lab_pin.sym} 260 480 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=MSA_N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 1 {name=l82 lab=OUTP}
C {devices/lab_pin.sym} 460 480 0 0 {name=l83 lab=DN}
C {devices/lab_pin.sym} 500 510 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 500 480 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=MSA_N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 1 {name=l86 lab=OUTP}
C {devices/lab_pin.sym} 700 480 0 0 {name=l87 lab=OUTN}
C {devices/lab_pin.sym} 740 510 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 740 480 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=MSB_P1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 510 0 1 {name=l90 lab=SB}
C {devices/lab_pin.sym} 940 480 0 0 {name=l91 lab=DP}
C {devices/lab_pin.sym} 980 450 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 980 480 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MSB_P2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l94 lab=OUTN}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l95 lab=OUTP}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l96 lab=SB}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=MSB_N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l98 lab=OUTN}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l99 lab=DP}
C {devices/lab_pin.sym} 1460 510 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1460 480 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MSB_N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l102 lab=OUTN}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l103 lab=OUTP}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l105 lab=VSS}
