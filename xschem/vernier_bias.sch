v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=bias_en}
C {ipin.sym} -200 120 0 0 {name=p3 lab=sc0}
C {ipin.sym} -200 160 0 0 {name=p4 lab=sc1}
C {ipin.sym} -200 200 0 0 {name=p5 lab=sc2}
C {ipin.sym} -200 240 0 0 {name=p6 lab=sc3}
C {opin.sym} -200 280 0 0 {name=p7 lab=vbn_start}
C {opin.sym} -200 320 0 0 {name=p8 lab=vbp_start}
C {opin.sym} -200 360 0 0 {name=p9 lab=vbn_stop}
C {opin.sym} -200 400 0 0 {name=p10 lab=vbp_stop}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=bias_en}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {enable inverter, minimum} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=bias_en}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {enable inverter, minimum} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 760 130 0 0 {name=l11 lab=ta}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=vdd}
T {enable switch at the vdd end, no body effect at ss_cold} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 100 0 0 {name=R1 W=0.35 L=87 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 70 0 0 {name=l13 lab=ta}
C {lab_pin.sym} 1060 130 0 0 {name=l14 lab=vbn_start}
C {lab_pin.sym} 1040 100 0 0 {name=l15 lab=vss}
T {start line, 13% under the stop current at code 7, sets tau1} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 100 0 0 {name=M4 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l16 lab=vbn_start}
C {lab_pin.sym} 1360 100 0 0 {name=l17 lab=vbn_start}
C {lab_pin.sym} 1400 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1400 100 0 0 {name=l19 lab=vss}
T {lvt diode, unit of the starve devices} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l20 lab=vbn_start}
C {lab_pin.sym} 1680 100 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 1720 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l23 lab=vss}
T {holds the start line off when disabled} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=M6 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l24 lab=vbp_start}
C {lab_pin.sym} 80 300 0 0 {name=l25 lab=vbn_start}
C {lab_pin.sym} 120 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 120 300 0 0 {name=l27 lab=vss}
T {copies the start current 1:1} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 300 0 0 {name=M7 L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 400 300 0 0 {name=l29 lab=vbp_start}
C {lab_pin.sym} 440 330 0 0 {name=l30 lab=vbp_start}
C {lab_pin.sym} 440 300 0 0 {name=l31 lab=vdd}
T {p diode, unit of the p starve devices} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 720 300 0 0 {name=l33 lab=bias_en}
C {lab_pin.sym} 760 330 0 0 {name=l34 lab=vbp_start}
C {lab_pin.sym} 760 300 0 0 {name=l35 lab=vdd}
T {holds the start line off when disabled} 780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 300 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l36 lab=vbn_start}
C {lab_pin.sym} 1060 330 0 0 {name=l37 lab=vss}
T {decoupling against the kicks of the stage edges} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 300 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 270 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1380 330 0 0 {name=l39 lab=vbp_start}
T {decoupling against the kicks of the stage edges} 1420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 1720 330 0 0 {name=l42 lab=s4}
C {lab_pin.sym} 1720 300 0 0 {name=l43 lab=vdd}
T {enable switch, as in the start branch} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=R2 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 470 0 0 {name=l44 lab=s4}
C {lab_pin.sym} 100 530 0 0 {name=l45 lab=s3_1}
C {lab_pin.sym} 80 500 0 0 {name=l46 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 500 0 0 {name=R3 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 470 0 0 {name=l47 lab=s3_1}
C {lab_pin.sym} 420 530 0 0 {name=l48 lab=s3_2}
C {lab_pin.sym} 400 500 0 0 {name=l49 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 500 0 0 {name=R4 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 470 0 0 {name=l50 lab=s3_2}
C {lab_pin.sym} 740 530 0 0 {name=l51 lab=s3_3}
C {lab_pin.sym} 720 500 0 0 {name=l52 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 780 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 500 0 0 {name=R5 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 470 0 0 {name=l53 lab=s3_3}
C {lab_pin.sym} 1060 530 0 0 {name=l54 lab=s3_4}
C {lab_pin.sym} 1040 500 0 0 {name=l55 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 500 0 0 {name=R6 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 470 0 0 {name=l56 lab=s3_4}
C {lab_pin.sym} 1380 530 0 0 {name=l57 lab=s3_5}
C {lab_pin.sym} 1360 500 0 0 {name=l58 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 1420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 500 0 0 {name=R7 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 470 0 0 {name=l59 lab=s3_5}
C {lab_pin.sym} 1700 530 0 0 {name=l60 lab=s3_6}
C {lab_pin.sym} 1680 500 0 0 {name=l61 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 1740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 700 0 0 {name=R8 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l62 lab=s3_6}
C {lab_pin.sym} 100 730 0 0 {name=l63 lab=s3_7}
C {lab_pin.sym} 80 700 0 0 {name=l64 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 700 0 0 {name=R9 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 670 0 0 {name=l65 lab=s3_7}
C {lab_pin.sym} 420 730 0 0 {name=l66 lab=s3}
C {lab_pin.sym} 400 700 0 0 {name=l67 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 700 0 0 {name=M10 L=0.35 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 670 0 0 {name=l68 lab=s4}
C {lab_pin.sym} 720 700 0 0 {name=l69 lab=sc3}
C {lab_pin.sym} 760 730 0 0 {name=l70 lab=s3}
C {lab_pin.sym} 760 700 0 0 {name=l71 lab=vdd}
T {bypass, as bit 0 so every bit drops alike} 780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 700 0 0 {name=R10 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 670 0 0 {name=l72 lab=s3}
C {lab_pin.sym} 1060 730 0 0 {name=l73 lab=s2_1}
C {lab_pin.sym} 1040 700 0 0 {name=l74 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 700 0 0 {name=R11 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 670 0 0 {name=l75 lab=s2_1}
C {lab_pin.sym} 1380 730 0 0 {name=l76 lab=s2_2}
C {lab_pin.sym} 1360 700 0 0 {name=l77 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 1420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 700 0 0 {name=R12 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 670 0 0 {name=l78 lab=s2_2}
C {lab_pin.sym} 1700 730 0 0 {name=l79 lab=s2_3}
C {lab_pin.sym} 1680 700 0 0 {name=l80 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 1740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 900 0 0 {name=R13 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 870 0 0 {name=l81 lab=s2_3}
C {lab_pin.sym} 100 930 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 80 900 0 0 {name=l83 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 900 0 0 {name=M11 L=0.35 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l84 lab=s3}
C {lab_pin.sym} 400 900 0 0 {name=l85 lab=sc2}
C {lab_pin.sym} 440 930 0 0 {name=l86 lab=s2}
C {lab_pin.sym} 440 900 0 0 {name=l87 lab=vdd}
T {bypass, as bit 0 so every bit drops alike} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 900 0 0 {name=R14 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 870 0 0 {name=l88 lab=s2}
C {lab_pin.sym} 740 930 0 0 {name=l89 lab=s1_1}
C {lab_pin.sym} 720 900 0 0 {name=l90 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 780 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 900 0 0 {name=R15 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 870 0 0 {name=l91 lab=s1_1}
C {lab_pin.sym} 1060 930 0 0 {name=l92 lab=s1}
C {lab_pin.sym} 1040 900 0 0 {name=l93 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 1100 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 900 0 0 {name=M12 L=0.35 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 1360 900 0 0 {name=l95 lab=sc1}
C {lab_pin.sym} 1400 930 0 0 {name=l96 lab=s1}
C {lab_pin.sym} 1400 900 0 0 {name=l97 lab=vdd}
T {bypass, as bit 0 so every bit drops alike} 1420 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 900 0 0 {name=R16 W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 870 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 1700 930 0 0 {name=l99 lab=s0}
C {lab_pin.sym} 1680 900 0 0 {name=l100 lab=vss}
T {code unit, 2.9 kohm, about 10 ps of stop delay} 1740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1100 0 0 {name=M13 L=0.35 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 80 1100 0 0 {name=l102 lab=sc0}
C {lab_pin.sym} 120 1130 0 0 {name=l103 lab=s0}
C {lab_pin.sym} 120 1100 0 0 {name=l104 lab=vdd}
T {bypass, under 160 ohm at ss_cold} 140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1100 0 0 {name=R17 W=0.35 L=59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1070 0 0 {name=l105 lab=s0}
C {lab_pin.sym} 420 1130 0 0 {name=l106 lab=vbn_stop}
C {lab_pin.sym} 400 1100 0 0 {name=l107 lab=vss}
T {fixed part, puts ss_cold and ff_hot a few codes from the ends} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1100 0 0 {name=M14 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 1070 0 0 {name=l108 lab=vbn_stop}
C {lab_pin.sym} 720 1100 0 0 {name=l109 lab=vbn_stop}
C {lab_pin.sym} 760 1130 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 760 1100 0 0 {name=l111 lab=vss}
T {lvt diode, beside the start diode} 780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1070 0 0 {name=l112 lab=vbn_stop}
C {lab_pin.sym} 1040 1100 0 0 {name=l113 lab=enb}
C {lab_pin.sym} 1080 1130 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1080 1100 0 0 {name=l115 lab=vss}
T {holds the stop line off when disabled} 1100 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1100 0 0 {name=M16 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l116 lab=vbp_stop}
C {lab_pin.sym} 1360 1100 0 0 {name=l117 lab=vbn_stop}
C {lab_pin.sym} 1400 1130 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1400 1100 0 0 {name=l119 lab=vss}
T {copies the stop current 1:1} 1420 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1100 0 0 {name=M17 L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1680 1100 0 0 {name=l121 lab=vbp_stop}
C {lab_pin.sym} 1720 1130 0 0 {name=l122 lab=vbp_stop}
C {lab_pin.sym} 1720 1100 0 0 {name=l123 lab=vdd}
T {p diode, unit of the p starve devices} 1740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l125 lab=bias_en}
C {lab_pin.sym} 120 1330 0 0 {name=l126 lab=vbp_stop}
C {lab_pin.sym} 120 1300 0 0 {name=l127 lab=vdd}
T {holds the stop line off when disabled} 140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l128 lab=vbn_stop}
C {lab_pin.sym} 420 1330 0 0 {name=l129 lab=vss}
T {decoupling against the kicks of the stage edges} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1300 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 740 1330 0 0 {name=l131 lab=vbp_stop}
T {decoupling against the kicks of the stage edges} 780 1340 0 0 0.2 0.2 {}
