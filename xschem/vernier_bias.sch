v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=bias_en}
C {opin.sym} -200 120 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 160 0 0 {name=p4 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {enable inverter, minimum} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {enable inverter, minimum} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 100 0 0 {name=R1 W=0.35 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 740 130 0 0 {name=l10 lab=r}
C {lab_pin.sym} 720 100 0 0 {name=l11 lab=vss}
T {sets (vdd - vgs)/r, about 20 ua} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=l12 lab=r}
C {lab_pin.sym} 1040 100 0 0 {name=l13 lab=bias_en}
C {lab_pin.sym} 1080 130 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1080 100 0 0 {name=l15 lab=vss}
T {enable switch, drop small against vdd - vgs} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 100 0 0 {name=M4 L=0.5 W=5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 1360 100 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1400 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1400 100 0 0 {name=l19 lab=vss}
T {wide lvt diode, low vgs for a flat (vdd - vgs)/r} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 1680 100 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 1720 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l23 lab=vss}
T {holds the lines off when disabled} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=M6 L=0.5 W=5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 80 300 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 120 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l27 lab=vss}
T {copies the reference 1:1 into the p diode} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 300 0 0 {name=M7 L=0.5 W=5 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 400 300 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 440 270 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 440 300 0 0 {name=l31 lab=vdd}
T {p diode, unit of the p starve devices} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 330 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 720 300 0 0 {name=l33 lab=bias_en}
C {lab_pin.sym} 760 270 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 760 300 0 0 {name=l35 lab=vdd}
T {holds the lines off when disabled} 780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1060 330 0 0 {name=l37 lab=vss}
T {decoupling against the kicks of the stage edges} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 270 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1380 330 0 0 {name=l39 lab=vbp}
T {decoupling against the kicks of the stage edges} 1420 340 0 0 0.2 0.2 {}
