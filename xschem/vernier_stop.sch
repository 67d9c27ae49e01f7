v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=vbn}
C {ipin.sym} -200 120 0 0 {name=p3 lab=vbp}
C {ipin.sym} -200 160 0 0 {name=p4 lab=d}
C {opin.sym} -200 200 0 0 {name=p5 lab=p0}
C {opin.sym} -200 240 0 0 {name=p6 lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=p0}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {reset only, narrow, so it lets go early of the starved edge} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=p0}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=d}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=xa1}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {lvt input, as in the latch, flattens the corners} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 70 0 0 {name=l9 lab=xa1}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 760 130 0 0 {name=l11 lab=xa2}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=vss}
T {always on, matches the latch enable} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 100 0 0 {name=M4 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=l13 lab=xa2}
C {lab_pin.sym} 1040 100 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1080 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l16 lab=vss}
T {starve, single unit, small drain so no charge sharing} 1100 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1380 100 0 0 {name=Cw1 m=1 value=7.7f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1380 70 0 0 {name=l17 lab=p0}
C {lab_pin.sym} 1380 130 0 0 {name=l18 lab=vss}
T {wire of the drawn middle slice, from its extraction} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l19 lab=p1}
C {lab_pin.sym} 1680 100 0 0 {name=l20 lab=p0}
C {lab_pin.sym} 1720 130 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l22 lab=vss}
T {reset only, narrow, so it lets go early of the starved edge} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=M6 L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l23 lab=p1}
C {lab_pin.sym} 80 300 0 0 {name=l24 lab=p0}
C {lab_pin.sym} 120 270 0 0 {name=l25 lab=xb1}
C {lab_pin.sym} 120 300 0 0 {name=l26 lab=vdd}
T {lvt input, as in the latch, flattens the corners} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 300 0 0 {name=M7 L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l27 lab=xb1}
C {lab_pin.sym} 400 300 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 440 270 0 0 {name=l29 lab=xb2}
C {lab_pin.sym} 440 300 0 0 {name=l30 lab=vdd}
T {always on, matches the latch enable} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 300 0 0 {name=M8 L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 330 0 0 {name=l31 lab=xb2}
C {lab_pin.sym} 720 300 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 760 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 760 300 0 0 {name=l34 lab=vdd}
T {starve, single unit, small drain so no charge sharing} 780 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1060 300 0 0 {name=Cw2 m=1 value=12.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1060 270 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 1060 330 0 0 {name=l36 lab=vss}
T {wire of the drawn middle slice, from its extraction} 1100 340 0 0 0.2 0.2 {}
