v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp, written by bhaws schematic from preamp_latch_params.tcl; do not edit} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -80 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -200 0 0 0 {name=p3 lab=OP}
C {devices/opin.sym} -200 40 0 0 {name=p4 lab=ON}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A L=0.15 W=26 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=ON}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M1B L=0.15 W=26 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l11 lab=OP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=INN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 260 0 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MT L=0.5 W=520 nf=260 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 460 0 0 0 {name=l16 lab=NB}
C {devices/lab_pin.sym} 500 30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MB L=0.5 W=66 nf=33 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l19 lab=NB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l20 lab=NB}
C {devices/lab_pin.sym} 740 30 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 0 0 0 {name=RLA1 L=5.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 960 30 0 1 {name=l24 lab=RLA_1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=RLA2 L=5.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l26 lab=RLA_1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l27 lab=ON}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 0 0 0 {name=RLB1 L=5.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l30 lab=RLB_1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 0 0 0 {name=RLB2 L=5.05 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l32 lab=RLB_1}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l33 lab=OP}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 240 0 0 {name=RB1 L=24.55 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 0 270 0 1 {name=l36 lab=RB_1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 240 0 0 {name=RB2 L=24.55 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 210 0 1 {name=l38 lab=RB_1}
C {devices/lab_pin.sym} 240 270 0 1 {name=l39 lab=NB}
C {devices/lab_pin.sym} 220 240 0 0 {name=l40 lab=VSS}
