v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifamp_ref, written by bhaws schematic from ifamp_ref_params.tcl; do not edit} 0 -160 0 0 0.4 0.4 {}
C {devices/opin.sym} -200 -80 0 0 {name=p1 lab=VQ}
C {devices/opin.sym} -200 -40 0 0 {name=p2 lab=REF}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=335 nf=67 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=VQ}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 lab=VCAS}
C {devices/lab_pin.sym} 260 30 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 260 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP L=0.5 W=65 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 500 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPB L=0.5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 1 {name=l17 lab=PB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MCF L=5 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCC L=5 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=VCAS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 0 0 0 {name=RD1 L=9.75 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 0 0 0 {name=RFB1 L=10.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l32 lab=OUT}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l33 lab=RFB_1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 240 0 0 {name=RFB2 L=10.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l35 lab=RFB_1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l36 lab=VQ}
C {devices/lab_pin.sym} -20 240 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 240 0 0 {name=RX1 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 210 0 1 {name=l38 lab=VQ}
C {devices/lab_pin.sym} 240 270 0 1 {name=l39 lab=RX_1}
C {devices/lab_pin.sym} 220 240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 240 0 0 {name=RX2 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 210 0 1 {name=l41 lab=RX_1}
C {devices/lab_pin.sym} 480 270 0 1 {name=l42 lab=RX_2}
C {devices/lab_pin.sym} 460 240 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 240 0 0 {name=RX3 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 210 0 1 {name=l44 lab=RX_2}
C {devices/lab_pin.sym} 720 270 0 1 {name=l45 lab=RX_3}
C {devices/lab_pin.sym} 700 240 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 240 0 0 {name=RX4 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 210 0 1 {name=l47 lab=RX_3}
C {devices/lab_pin.sym} 960 270 0 1 {name=l48 lab=RX_4}
C {devices/lab_pin.sym} 940 240 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 240 0 0 {name=RX5 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 210 0 1 {name=l50 lab=RX_4}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l51 lab=RX_5}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 240 0 0 {name=RX6 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l53 lab=RX_5}
C {devices/lab_pin.sym} 1440 270 0 1 {name=l54 lab=RX_6}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 240 0 0 {name=RX7 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 210 0 1 {name=l56 lab=RX_6}
C {devices/lab_pin.sym} 1680 270 0 1 {name=l57 lab=RX_7}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 480 0 0 {name=RX8 L=6.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l59 lab=RX_7}
C {devices/lab_pin.sym} 0 510 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} -20 480 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 480 0 0 {name=RREF1 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 450 0 1 {name=l62 lab=PB}
C {devices/lab_pin.sym} 240 510 0 1 {name=l63 lab=RREF_1}
C {devices/lab_pin.sym} 220 480 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 480 0 0 {name=RREF2 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 450 0 1 {name=l65 lab=RREF_1}
C {devices/lab_pin.sym} 480 510 0 1 {name=l66 lab=RREF_2}
C {devices/lab_pin.sym} 460 480 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 480 0 0 {name=RREF3 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 450 0 1 {name=l68 lab=RREF_2}
C {devices/lab_pin.sym} 720 510 0 1 {name=l69 lab=RREF_3}
C {devices/lab_pin.sym} 700 480 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 480 0 0 {name=RREF4 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 450 0 1 {name=l71 lab=RREF_3}
C {devices/lab_pin.sym} 960 510 0 1 {name=l72 lab=RREF_4}
C {devices/lab_pin.sym} 940 480 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 480 0 0 {name=RREF5 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l74 lab=RREF_4}
C {devices/lab_pin.sym} 1200 510 0 1 {name=l75 lab=RREF_5}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1440 480 0 0 {name=RREF6 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 450 0 1 {name=l77 lab=RREF_5}
C {devices/lab_pin.sym} 1440 510 0 1 {name=l78 lab=RREF_6}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 480 0 0 {name=RREF7 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l80 lab=RREF_6}
C {devices/lab_pin.sym} 1680 510 0 1 {name=l81 lab=RREF_7}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 720 0 0 {name=RREF8 L=16.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 1 {name=l83 lab=RREF_7}
C {devices/lab_pin.sym} 0 750 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} -20 720 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 720 0 0 {name=RFILT1 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 690 0 1 {name=l86 lab=PB}
C {devices/lab_pin.sym} 240 750 0 1 {name=l87 lab=RFILT_1}
C {devices/lab_pin.sym} 220 720 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 720 0 0 {name=RFILT2 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 690 0 1 {name=l89 lab=RFILT_1}
C {devices/lab_pin.sym} 480 750 0 1 {name=l90 lab=RFILT_2}
C {devices/lab_pin.sym} 460 720 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 720 0 0 {name=RFILT3 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 690 0 1 {name=l92 lab=RFILT_2}
C {devices/lab_pin.sym} 720 750 0 1 {name=l93 lab=RFILT_3}
C {devices/lab_pin.sym} 700 720 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 720 0 0 {name=RFILT4 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 690 0 1 {name=l95 lab=RFILT_3}
C {devices/lab_pin.sym} 960 750 0 1 {name=l96 lab=RFILT_4}
C {devices/lab_pin.sym} 940 720 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 720 0 0 {name=RFILT5 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 690 0 1 {name=l98 lab=RFILT_4}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l99 lab=RFILT_5}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 720 0 0 {name=RFILT6 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 690 0 1 {name=l101 lab=RFILT_5}
C {devices/lab_pin.sym} 1440 750 0 1 {name=l102 lab=RFILT_6}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 720 0 0 {name=RFILT7 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 690 0 1 {name=l104 lab=RFILT_6}
C {devices/lab_pin.sym} 1680 750 0 1 {name=l105 lab=RFILT_7}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 960 0 0 {name=RFILT8 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l107 lab=RFILT_7}
C {devices/lab_pin.sym} 0 990 0 1 {name=l108 lab=RFILT_8}
C {devices/lab_pin.sym} -20 960 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 960 0 0 {name=RFILT9 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 930 0 1 {name=l110 lab=RFILT_8}
C {devices/lab_pin.sym} 240 990 0 1 {name=l111 lab=RFILT_9}
C {devices/lab_pin.sym} 220 960 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 960 0 0 {name=RFILT10 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 930 0 1 {name=l113 lab=RFILT_9}
C {devices/lab_pin.sym} 480 990 0 1 {name=l114 lab=RFILT_10}
C {devices/lab_pin.sym} 460 960 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 960 0 0 {name=RFILT11 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 930 0 1 {name=l116 lab=RFILT_10}
C {devices/lab_pin.sym} 720 990 0 1 {name=l117 lab=RFILT_11}
C {devices/lab_pin.sym} 700 960 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 960 0 0 {name=RFILT12 L=14.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 930 0 1 {name=l119 lab=RFILT_11}
C {devices/lab_pin.sym} 960 990 0 1 {name=l120 lab=PG}
C {devices/lab_pin.sym} 940 960 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 960 0 0 {name=RCAS_TOP1 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1200 990 0 1 {name=l123 lab=RCAS_TOP_1}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 960 0 0 {name=RCAS_TOP2 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 930 0 1 {name=l125 lab=RCAS_TOP_1}
C {devices/lab_pin.sym} 1440 990 0 1 {name=l126 lab=RCAS_TOP_2}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 960 0 0 {name=RCAS_TOP3 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 930 0 1 {name=l128 lab=RCAS_TOP_2}
C {devices/lab_pin.sym} 1680 990 0 1 {name=l129 lab=RCAS_TOP_3}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1200 0 0 {name=RCAS_TOP4 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l131 lab=RCAS_TOP_3}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l132 lab=RCAS_TOP_4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 1200 0 0 {name=RCAS_TOP5 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1170 0 1 {name=l134 lab=RCAS_TOP_4}
C {devices/lab_pin.sym} 240 1230 0 1 {name=l135 lab=RCAS_TOP_5}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 1200 0 0 {name=RCAS_TOP6 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1170 0 1 {name=l137 lab=RCAS_TOP_5}
C {devices/lab_pin.sym} 480 1230 0 1 {name=l138 lab=RCAS_TOP_6}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1200 0 0 {name=RCAS_TOP7 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l140 lab=RCAS_TOP_6}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l141 lab=RCAS_TOP_7}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 1200 0 0 {name=RCAS_TOP8 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l143 lab=RCAS_TOP_7}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l144 lab=RCAS_TOP_8}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1200 0 0 {name=RCAS_TOP9 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l146 lab=RCAS_TOP_8}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l147 lab=RCAS_TOP_9}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 1200 0 0 {name=RCAS_TOP10 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1170 0 1 {name=l149 lab=RCAS_TOP_9}
C {devices/lab_pin.sym} 1440 1230 0 1 {name=l150 lab=RCAS_TOP_10}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 1200 0 0 {name=RCAS_TOP11 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1170 0 1 {name=l152 lab=RCAS_TOP_10}
C {devices/lab_pin.sym} 1680 1230 0 1 {name=l153 lab=RCAS_TOP_11}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1440 0 0 {name=RCAS_TOP12 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l155 lab=RCAS_TOP_11}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l156 lab=VCAS}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 1440 0 0 {name=RCAS_BOTTOM1 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1410 0 1 {name=l158 lab=VCAS}
C {devices/lab_pin.sym} 240 1470 0 1 {name=l159 lab=RCAS_BOTTOM_1}
C {devices/lab_pin.sym} 220 1440 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 1440 0 0 {name=RCAS_BOTTOM2 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1410 0 1 {name=l161 lab=RCAS_BOTTOM_1}
C {devices/lab_pin.sym} 480 1470 0 1 {name=l162 lab=RCAS_BOTTOM_2}
C {devices/lab_pin.sym} 460 1440 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1440 0 0 {name=RCAS_BOTTOM3 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1410 0 1 {name=l164 lab=RCAS_BOTTOM_2}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l165 lab=RCAS_BOTTOM_3}
C {devices/lab_pin.sym} 700 1440 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 1440 0 0 {name=RCAS_BOTTOM4 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1410 0 1 {name=l167 lab=RCAS_BOTTOM_3}
C {devices/lab_pin.sym} 960 1470 0 1 {name=l168 lab=RCAS_BOTTOM_4}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1440 0 0 {name=RCAS_BOTTOM5 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1410 0 1 {name=l170 lab=RCAS_BOTTOM_4}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l171 lab=RCAS_BOTTOM_5}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 1440 0 0 {name=RCAS_BOTTOM6 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1410 0 1 {name=l173 lab=RCAS_BOTTOM_5}
C {devices/lab_pin.sym} 1440 1470 0 1 {name=l174 lab=RCAS_BOTTOM_6}
C {devices/lab_pin.sym} 1420 1440 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 1440 0 0 {name=RCAS_BOTTOM7 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1410 0 1 {name=l176 lab=RCAS_BOTTOM_6}
C {devices/lab_pin.sym} 1680 1470 0 1 {name=l177 lab=RCAS_BOTTOM_7}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l178 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1680 0 0 {name=RCAS_BOTTOM8 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1650 0 1 {name=l179 lab=RCAS_BOTTOM_7}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l180 lab=RCAS_BOTTOM_8}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l181 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 1680 0 0 {name=RCAS_BOTTOM9 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1650 0 1 {name=l182 lab=RCAS_BOTTOM_8}
C {devices/lab_pin.sym} 240 1710 0 1 {name=l183 lab=RCAS_BOTTOM_9}
C {devices/lab_pin.sym} 220 1680 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 1680 0 0 {name=RCAS_BOTTOM10 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1650 0 1 {name=l185 lab=RCAS_BOTTOM_9}
C {devices/lab_pin.sym} 480 1710 0 1 {name=l186 lab=RCAS_BOTTOM_10}
C {devices/lab_pin.sym} 460 1680 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1680 0 0 {name=RCAS_BOTTOM11 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1650 0 1 {name=l188 lab=RCAS_BOTTOM_10}
C {devices/lab_pin.sym} 720 1710 0 1 {name=l189 lab=RCAS_BOTTOM_11}
C {devices/lab_pin.sym} 700 1680 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 1680 0 0 {name=RCAS_BOTTOM12 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1650 0 1 {name=l191 lab=RCAS_BOTTOM_11}
C {devices/lab_pin.sym} 960 1710 0 1 {name=l192 lab=RCAS_BOTTOM_12}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1680 0 0 {name=RCAS_BOTTOM13 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1650 0 1 {name=l194 lab=RCAS_BOTTOM_12}
C {devices/lab_pin.sym} 1200 1710 0 1 {name=l195 lab=RCAS_BOTTOM_13}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 1680 0 0 {name=RCAS_BOTTOM14 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1650 0 1 {name=l197 lab=RCAS_BOTTOM_13}
C {devices/lab_pin.sym} 1440 1710 0 1 {name=l198 lab=RCAS_BOTTOM_14}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 1680 0 0 {name=RCAS_BOTTOM15 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1650 0 1 {name=l200 lab=RCAS_BOTTOM_14}
C {devices/lab_pin.sym} 1680 1710 0 1 {name=l201 lab=RCAS_BOTTOM_15}
C {devices/lab_pin.sym} 1660 1680 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1920 0 0 {name=RCAS_BOTTOM16 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1890 0 1 {name=l203 lab=RCAS_BOTTOM_15}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l204 lab=RCAS_BOTTOM_16}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 1920 0 0 {name=RCAS_BOTTOM17 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1890 0 1 {name=l206 lab=RCAS_BOTTOM_16}
C {devices/lab_pin.sym} 240 1950 0 1 {name=l207 lab=RCAS_BOTTOM_17}
C {devices/lab_pin.sym} 220 1920 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 1920 0 0 {name=RCAS_BOTTOM18 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1890 0 1 {name=l209 lab=RCAS_BOTTOM_17}
C {devices/lab_pin.sym} 480 1950 0 1 {name=l210 lab=RCAS_BOTTOM_18}
C {devices/lab_pin.sym} 460 1920 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1920 0 0 {name=RCAS_BOTTOM19 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1890 0 1 {name=l212 lab=RCAS_BOTTOM_18}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l213 lab=RCAS_BOTTOM_19}
C {devices/lab_pin.sym} 700 1920 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 1920 0 0 {name=RCAS_BOTTOM20 L=25.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1890 0 1 {name=l215 lab=RCAS_BOTTOM_19}
C {devices/lab_pin.sym} 960 1950 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 940 1920 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1920 0 0 {name=ROUT1 L=42.15 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1890 0 1 {name=l218 lab=OUT}
C {devices/lab_pin.sym} 1200 1950 0 1 {name=l219 lab=ROUT_1}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 1920 0 0 {name=ROUT2 L=42.15 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1890 0 1 {name=l221 lab=ROUT_1}
C {devices/lab_pin.sym} 1440 1950 0 1 {name=l222 lab=ROUT_2}
C {devices/lab_pin.sym} 1420 1920 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 1920 0 0 {name=ROUT3 L=42.15 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1890 0 1 {name=l224 lab=ROUT_2}
C {devices/lab_pin.sym} 1680 1950 0 1 {name=l225 lab=ROUT_3}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 2160 0 0 {name=ROUT4 L=42.15 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l227 lab=ROUT_3}
C {devices/lab_pin.sym} 0 2190 0 1 {name=l228 lab=REF}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 2160 0 0 {name=MCREF L=5 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2130 0 1 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 220 2160 0 0 {name=l231 lab=REF}
C {devices/lab_pin.sym} 260 2190 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 260 2160 0 1 {name=l233 lab=VSS}
