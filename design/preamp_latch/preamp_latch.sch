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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A L=0.15 W=26 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=ON}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M1B L=0.15 W=26 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l12 lab=OP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l13 lab=INN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l14 lab=TAIL}
C {devices/lab_pin.sym} 260 0 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MT L=0.5 W=158 nf=79 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l16 lab=TAIL}
C {devices/lab_pin.sym} 460 0 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} 500 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MB L=0.5 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l20 lab=NB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l21 lab=NB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 0 0 0 {name=RLA1 L=5.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 960 30 0 1 {name=l25 lab=RLA_1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=RLA2 L=5.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l27 lab=RLA_1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l28 lab=ON}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 0 0 0 {name=RLB1 L=5.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l31 lab=RLB_1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 0 0 0 {name=RLB2 L=5.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l33 lab=RLB_1}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l34 lab=OP}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 240 0 0 {name=RB1 L=23.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 0 270 0 1 {name=l37 lab=RB_1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 240 0 0 {name=RB2 L=23.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 210 0 1 {name=l39 lab=RB_1}
C {devices/lab_pin.sym} 240 270 0 1 {name=l40 lab=NB}
C {devices/lab_pin.sym} 220 240 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=MS L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 1 {name=l42 lab=LT}
C {devices/lab_pin.sym} 460 240 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} 500 270 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 500 240 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=M2A L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 1 {name=l46 lab=P}
C {devices/lab_pin.sym} 700 240 0 0 {name=l47 lab=OP}
C {devices/lab_pin.sym} 740 270 0 1 {name=l48 lab=LT}
C {devices/lab_pin.sym} 740 240 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M2B L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 1 {name=l50 lab=Q}
C {devices/lab_pin.sym} 940 240 0 0 {name=l51 lab=ON}
C {devices/lab_pin.sym} 980 270 0 1 {name=l52 lab=LT}
C {devices/lab_pin.sym} 980 240 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=M3A L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l54 lab=LON}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l55 lab=LOP}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l56 lab=P}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=M3B L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 210 0 1 {name=l58 lab=LOP}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l59 lab=LON}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l60 lab=Q}
C {devices/lab_pin.sym} 1460 240 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=M4A L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l62 lab=LON}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l63 lab=LOP}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M4B L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l66 lab=LOP}
C {devices/lab_pin.sym} -20 480 0 0 {name=l67 lab=LON}
C {devices/lab_pin.sym} 20 450 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 480 0 0 {name=M5A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 510 0 1 {name=l70 lab=LON}
C {devices/lab_pin.sym} 220 480 0 0 {name=l71 lab=CLK}
C {devices/lab_pin.sym} 260 450 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 260 480 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 480 0 0 {name=M5B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 510 0 1 {name=l74 lab=LOP}
C {devices/lab_pin.sym} 460 480 0 0 {name=l75 lab=CLK}
C {devices/lab_pin.sym} 500 450 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 500 480 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=M6A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 1 {name=l78 lab=P}
C {devices/lab_pin.sym} 700 480 0 0 {name=l79 lab=CLK}
C {devices/lab_pin.sym} 740 450 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 740 480 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=M6B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 510 0 1 {name=l82 lab=Q}
C {devices/lab_pin.sym} 940 480 0 0 {name=l83 lab=CLK}
C {devices/lab_pin.sym} 980 450 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 980 480 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MIA_P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l86 lab=DP}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l87 lab=LON}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=MIA_N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l90 lab=DP}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l91 lab=LON}
C {devices/lab_pin.sym} 1460 510 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1460 480 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MIB_P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l94 lab=DN}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l95 lab=LOP}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MIB_N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l98 lab=DN}
C {devices/lab_pin.sym} -20 720 0 0 {name=l99 lab=LOP}
C {devices/lab_pin.sym} 20 750 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 720 0 0 {name=MSA_P1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 750 0 1 {name=l102 lab=SA}
C {devices/lab_pin.sym} 220 720 0 0 {name=l103 lab=DN}
C {devices/lab_pin.sym} 260 690 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 260 720 0 1 {name=l105 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 720 0 0 {name=MSA_P2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 750 0 1 {name=l106 lab=OUTP}
C {devices/lab_pin.sym} 460 720 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 500 690 0 1 {name=l108 lab=SA}
C {devices/lab_pin.sym} 500 720 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MSA_N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 1 {name=l110 lab=OUTP}
C {devices/lab_pin.sym} 700 720 0 0 {name=l111 lab=DN}
C {devices/lab_pin.sym} 740 750 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 740 720 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=MSA_N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 690 0 1 {name=l114 lab=OUTP}
C {devices/lab_pin.sym} 940 720 0 0 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 980 750 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 980 720 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MSB_P1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l118 lab=SB}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l119 lab=DP}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 720 0 0 {name=MSB_P2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l122 lab=OUTN}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l123 lab=OUTP}
C {devices/lab_pin.sym} 1460 690 0 1 {name=l124 lab=SB}
C {devices/lab_pin.sym} 1460 720 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=MSB_N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l126 lab=OUTN}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l127 lab=DP}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MSB_N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l130 lab=OUTN}
C {devices/lab_pin.sym} -20 960 0 0 {name=l131 lab=OUTP}
C {devices/lab_pin.sym} 20 990 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 1 {name=l133 lab=VSS}
