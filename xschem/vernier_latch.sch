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
C {ipin.sym} -200 200 0 0 {name=p5 lab=en0}
C {ipin.sym} -200 240 0 0 {name=p6 lab=en1}
C {opin.sym} -200 280 0 0 {name=p7 lab=q}
C {opin.sym} -200 320 0 0 {name=p8 lab=t0}
C {opin.sym} -200 360 0 0 {name=p9 lab=t1}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=a}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {reset only, narrow, so it lets go early of the starved edge} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=a}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=d}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=xa1}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {lvt input, as in the stop line} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 70 0 0 {name=l9 lab=xa1}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=en0}
C {lab_pin.sym} 760 130 0 0 {name=l11 lab=xa2}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=vss}
T {enable, matches the stop line's always-on device} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 100 0 0 {name=M4 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=l13 lab=xa2}
C {lab_pin.sym} 1040 100 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1080 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=l16 lab=vss}
T {starve, single unit, small drain so no charge sharing} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 130 0 0 {name=l17 lab=t0}
C {lab_pin.sym} 1360 100 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1400 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1400 100 0 0 {name=l20 lab=vdd}
T {feedback inverter and output buffer, minimum} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l21 lab=t0}
C {lab_pin.sym} 1680 100 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {feedback inverter and output buffer, minimum} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l25 lab=ka}
C {lab_pin.sym} 80 300 0 0 {name=l26 lab=t0}
C {lab_pin.sym} 120 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 120 300 0 0 {name=l28 lab=vdd}
T {keeper, stronger than a half-driven reset device} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l29 lab=a}
C {lab_pin.sym} 400 300 0 0 {name=l30 lab=en0}
C {lab_pin.sym} 440 270 0 0 {name=l31 lab=ka}
C {lab_pin.sym} 440 300 0 0 {name=l32 lab=vdd}
T {keeper on only in hold, so no fight} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l33 lab=a}
C {lab_pin.sym} 720 300 0 0 {name=l34 lab=en1}
C {lab_pin.sym} 760 330 0 0 {name=l35 lab=kb}
C {lab_pin.sym} 760 300 0 0 {name=l36 lab=vss}
T {keeper on only in hold, so no fight} 780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 300 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 270 0 0 {name=l37 lab=kb}
C {lab_pin.sym} 1040 300 0 0 {name=l38 lab=t0}
C {lab_pin.sym} 1080 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1080 300 0 0 {name=l40 lab=vss}
T {keeper, stronger than a half-driven reset device} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 300 0 0 {name=M11 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1360 300 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1400 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1400 300 0 0 {name=l44 lab=vss}
T {added load, n half of the start stage, step near 312 ps at code 7} 1420 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 300 0 0 {name=Cw1 m=1 value=8.2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1700 270 0 0 {name=l45 lab=a}
C {lab_pin.sym} 1700 330 0 0 {name=l46 lab=vss}
T {wire of the drawn middle slice, from its extraction} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l47 lab=q}
C {lab_pin.sym} 80 500 0 0 {name=l48 lab=a}
C {lab_pin.sym} 120 530 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 120 500 0 0 {name=l50 lab=vss}
T {reset only, unstarved, wide enough to clear the line in 2 ns} 140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 500 0 0 {name=M13 L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 530 0 0 {name=l51 lab=q}
C {lab_pin.sym} 400 500 0 0 {name=l52 lab=a}
C {lab_pin.sym} 440 470 0 0 {name=l53 lab=xb1}
C {lab_pin.sym} 440 500 0 0 {name=l54 lab=vdd}
T {lvt input, twice the nfet for mobility} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 500 0 0 {name=M14 L=0.35 W=1.68 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 530 0 0 {name=l55 lab=xb1}
C {lab_pin.sym} 720 500 0 0 {name=l56 lab=en1}
C {lab_pin.sym} 760 470 0 0 {name=l57 lab=xb2}
C {lab_pin.sym} 760 500 0 0 {name=l58 lab=vdd}
T {enable, matches the stop line's always-on device} 780 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 500 0 0 {name=M15 L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 530 0 0 {name=l59 lab=xb2}
C {lab_pin.sym} 1040 500 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 1080 470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1080 500 0 0 {name=l62 lab=vdd}
T {starve, 3 units of the p diode, 1:1} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 500 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 530 0 0 {name=l63 lab=t1}
C {lab_pin.sym} 1360 500 0 0 {name=l64 lab=q}
C {lab_pin.sym} 1400 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1400 500 0 0 {name=l66 lab=vdd}
T {feedback inverter and output buffer, minimum} 1420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 0 0 {name=l67 lab=t1}
C {lab_pin.sym} 1680 500 0 0 {name=l68 lab=q}
C {lab_pin.sym} 1720 530 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1720 500 0 0 {name=l70 lab=vss}
T {feedback inverter and output buffer, minimum} 1740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l71 lab=kc}
C {lab_pin.sym} 80 700 0 0 {name=l72 lab=t1}
C {lab_pin.sym} 120 670 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 120 700 0 0 {name=l74 lab=vdd}
T {keeper, stronger than a half-driven reset device} 140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 700 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 730 0 0 {name=l75 lab=q}
C {lab_pin.sym} 400 700 0 0 {name=l76 lab=en0}
C {lab_pin.sym} 440 670 0 0 {name=l77 lab=kc}
C {lab_pin.sym} 440 700 0 0 {name=l78 lab=vdd}
T {keeper on only in hold, so no fight} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 700 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 670 0 0 {name=l79 lab=q}
C {lab_pin.sym} 720 700 0 0 {name=l80 lab=en1}
C {lab_pin.sym} 760 730 0 0 {name=l81 lab=kd}
C {lab_pin.sym} 760 700 0 0 {name=l82 lab=vss}
T {keeper on only in hold, so no fight} 780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 700 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 670 0 0 {name=l83 lab=kd}
C {lab_pin.sym} 1040 700 0 0 {name=l84 lab=t1}
C {lab_pin.sym} 1080 730 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1080 700 0 0 {name=l86 lab=vss}
T {keeper, stronger than a half-driven reset device} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 700 0 0 {name=M22 L=2.0 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1360 700 0 0 {name=l88 lab=q}
C {lab_pin.sym} 1400 730 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1400 700 0 0 {name=l90 lab=vss}
T {added load, larger since only its upper part is inverted while q rises} 1420 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 700 0 0 {name=Cw2 m=1 value=12.6f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1700 670 0 0 {name=l91 lab=q}
C {lab_pin.sym} 1700 730 0 0 {name=l92 lab=vss}
T {wire of the drawn middle slice, from its extraction} 1740 740 0 0 0.2 0.2 {}
