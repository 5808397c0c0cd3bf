v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifamp, written by bhaws schematic from ifamp_params.tcl; do not edit} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -80 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=1340 nf=268 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=320 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=VCAS}
C {devices/lab_pin.sym} 260 30 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 260 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP L=0.5 W=260 nf=52 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPB L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MCF L=5 W=60 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCC L=5 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=VCAS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 0 0 0 {name=RD1 L=9.75 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 0 0 0 {name=RD2 L=9.75 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 240 0 0 {name=RD3 L=9.75 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 0 270 0 1 {name=l36 lab=OUT}
C {devices/lab_pin.sym} -20 240 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 240 0 0 {name=RD4 L=9.75 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 210 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 240 270 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 220 240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 240 0 0 {name=RFB1 L=10.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 210 0 1 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 480 270 0 1 {name=l42 lab=IN}
C {devices/lab_pin.sym} 460 240 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 240 0 0 {name=RFB2 L=10.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 210 0 1 {name=l44 lab=OUT}
C {devices/lab_pin.sym} 720 270 0 1 {name=l45 lab=IN}
C {devices/lab_pin.sym} 700 240 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 240 0 0 {name=RX1 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 210 0 1 {name=l47 lab=IN}
C {devices/lab_pin.sym} 960 270 0 1 {name=l48 lab=RX_1}
C {devices/lab_pin.sym} 940 240 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 240 0 0 {name=RX2 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l50 lab=RX_1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 240 0 0 {name=RREF1 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l53 lab=PB}
C {devices/lab_pin.sym} 1440 270 0 1 {name=l54 lab=RREF_1}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 240 0 0 {name=RREF2 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 210 0 1 {name=l56 lab=RREF_1}
C {devices/lab_pin.sym} 1680 270 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 480 0 0 {name=RFILT1 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l59 lab=PB}
C {devices/lab_pin.sym} 0 510 0 1 {name=l60 lab=RFILT_1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 480 0 0 {name=RFILT2 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 450 0 1 {name=l62 lab=RFILT_1}
C {devices/lab_pin.sym} 240 510 0 1 {name=l63 lab=RFILT_2}
C {devices/lab_pin.sym} 220 480 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 480 0 0 {name=RFILT3 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 450 0 1 {name=l65 lab=RFILT_2}
C {devices/lab_pin.sym} 480 510 0 1 {name=l66 lab=PG}
C {devices/lab_pin.sym} 460 480 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 480 0 0 {name=RCAS_TOP1 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 450 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 720 510 0 1 {name=l69 lab=RCAS_TOP_1}
C {devices/lab_pin.sym} 700 480 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 480 0 0 {name=RCAS_TOP2 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 450 0 1 {name=l71 lab=RCAS_TOP_1}
C {devices/lab_pin.sym} 960 510 0 1 {name=l72 lab=RCAS_TOP_2}
C {devices/lab_pin.sym} 940 480 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 480 0 0 {name=RCAS_TOP3 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l74 lab=RCAS_TOP_2}
C {devices/lab_pin.sym} 1200 510 0 1 {name=l75 lab=VCAS}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 480 0 0 {name=RCAS_BOTTOM1 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 450 0 1 {name=l77 lab=VCAS}
C {devices/lab_pin.sym} 1440 510 0 1 {name=l78 lab=RCAS_BOTTOM_1}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 480 0 0 {name=RCAS_BOTTOM2 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l80 lab=RCAS_BOTTOM_1}
C {devices/lab_pin.sym} 1680 510 0 1 {name=l81 lab=RCAS_BOTTOM_2}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 720 0 0 {name=RCAS_BOTTOM3 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 1 {name=l83 lab=RCAS_BOTTOM_2}
C {devices/lab_pin.sym} 0 750 0 1 {name=l84 lab=RCAS_BOTTOM_3}
C {devices/lab_pin.sym} -20 720 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 720 0 0 {name=RCAS_BOTTOM4 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 690 0 1 {name=l86 lab=RCAS_BOTTOM_3}
C {devices/lab_pin.sym} 240 750 0 1 {name=l87 lab=RCAS_BOTTOM_4}
C {devices/lab_pin.sym} 220 720 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 720 0 0 {name=RCAS_BOTTOM5 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 690 0 1 {name=l89 lab=RCAS_BOTTOM_4}
C {devices/lab_pin.sym} 480 750 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 460 720 0 0 {name=l91 lab=VSS}
