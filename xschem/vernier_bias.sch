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
C {sky130_fd_pr/res_high_po.sym} 1060 100 0 0 {name=R1 W=0.35 L=69.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 70 0 0 {name=l13 lab=ta}
C {lab_pin.sym} 1060 130 0 0 {name=l14 lab=vbn_start}
C {lab_pin.sym} 1040 100 0 0 {name=l15 lab=vss}
T {start line, 7% under the stop current at code 7, sets tau1 with the drawn wire} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l20 lab=vbn_start}
C {lab_pin.sym} 1680 100 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 1720 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l23 lab=vss}
T {holds the start line off when disabled} 1740 140 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 100 500 0 0 {name=R2 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 470 0 0 {name=l44 lab=s4}
C {lab_pin.sym} 100 530 0 0 {name=l45 lab=s3_1}
C {lab_pin.sym} 80 500 0 0 {name=l46 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 500 0 0 {name=R3 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 470 0 0 {name=l47 lab=s3_1}
C {lab_pin.sym} 420 530 0 0 {name=l48 lab=s3_2}
C {lab_pin.sym} 400 500 0 0 {name=l49 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 500 0 0 {name=R4 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 470 0 0 {name=l50 lab=s3_2}
C {lab_pin.sym} 740 530 0 0 {name=l51 lab=s3_3}
C {lab_pin.sym} 720 500 0 0 {name=l52 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 780 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 500 0 0 {name=R5 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 470 0 0 {name=l53 lab=s3_3}
C {lab_pin.sym} 1060 530 0 0 {name=l54 lab=s3_4}
C {lab_pin.sym} 1040 500 0 0 {name=l55 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 500 0 0 {name=R6 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 470 0 0 {name=l56 lab=s3_4}
C {lab_pin.sym} 1380 530 0 0 {name=l57 lab=s3_5}
C {lab_pin.sym} 1360 500 0 0 {name=l58 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 1420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 500 0 0 {name=R7 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 470 0 0 {name=l59 lab=s3_5}
C {lab_pin.sym} 1700 530 0 0 {name=l60 lab=s3_6}
C {lab_pin.sym} 1680 500 0 0 {name=l61 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 1740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 700 0 0 {name=R8 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l62 lab=s3_6}
C {lab_pin.sym} 100 730 0 0 {name=l63 lab=s3_7}
C {lab_pin.sym} 80 700 0 0 {name=l64 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 700 0 0 {name=R9 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 670 0 0 {name=l65 lab=s3_7}
C {lab_pin.sym} 420 730 0 0 {name=l66 lab=s3}
C {lab_pin.sym} 400 700 0 0 {name=l67 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 700 0 0 {name=M10 L=0.35 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 760 670 0 0 {name=l68 lab=s4}
C {lab_pin.sym} 720 700 0 0 {name=l69 lab=sc3}
C {lab_pin.sym} 760 730 0 0 {name=l70 lab=s3}
C {lab_pin.sym} 760 700 0 0 {name=l71 lab=vdd}
T {bypass, as bit 0 so every bit drops alike} 780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 700 0 0 {name=R10 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 670 0 0 {name=l72 lab=s3}
C {lab_pin.sym} 1060 730 0 0 {name=l73 lab=s2_1}
C {lab_pin.sym} 1040 700 0 0 {name=l74 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1380 700 0 0 {name=R11 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 670 0 0 {name=l75 lab=s2_1}
C {lab_pin.sym} 1380 730 0 0 {name=l76 lab=s2_2}
C {lab_pin.sym} 1360 700 0 0 {name=l77 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 1420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 700 0 0 {name=R12 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 670 0 0 {name=l78 lab=s2_2}
C {lab_pin.sym} 1700 730 0 0 {name=l79 lab=s2_3}
C {lab_pin.sym} 1680 700 0 0 {name=l80 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 1740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 900 0 0 {name=R13 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 870 0 0 {name=l81 lab=s2_3}
C {lab_pin.sym} 100 930 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 80 900 0 0 {name=l83 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 900 0 0 {name=M11 L=0.35 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l84 lab=s3}
C {lab_pin.sym} 400 900 0 0 {name=l85 lab=sc2}
C {lab_pin.sym} 440 930 0 0 {name=l86 lab=s2}
C {lab_pin.sym} 440 900 0 0 {name=l87 lab=vdd}
T {bypass, as bit 0 so every bit drops alike} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 900 0 0 {name=R14 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 870 0 0 {name=l88 lab=s2}
C {lab_pin.sym} 740 930 0 0 {name=l89 lab=s1_1}
C {lab_pin.sym} 720 900 0 0 {name=l90 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 780 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 900 0 0 {name=R15 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 870 0 0 {name=l91 lab=s1_1}
C {lab_pin.sym} 1060 930 0 0 {name=l92 lab=s1}
C {lab_pin.sym} 1040 900 0 0 {name=l93 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 1100 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 900 0 0 {name=M12 L=0.35 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l94 lab=s2}
C {lab_pin.sym} 1360 900 0 0 {name=l95 lab=sc1}
C {lab_pin.sym} 1400 930 0 0 {name=l96 lab=s1}
C {lab_pin.sym} 1400 900 0 0 {name=l97 lab=vdd}
T {bypass, as bit 0 so every bit drops alike} 1420 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 900 0 0 {name=R16 W=0.35 L=1.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 870 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 1700 930 0 0 {name=l99 lab=s0}
C {lab_pin.sym} 1680 900 0 0 {name=l100 lab=vss}
T {code unit, about 2.3 kohm and 15 ps of step at tt} 1740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1100 0 0 {name=M13 L=0.35 W=5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 80 1100 0 0 {name=l102 lab=sc0}
C {lab_pin.sym} 120 1130 0 0 {name=l103 lab=s0}
C {lab_pin.sym} 120 1100 0 0 {name=l104 lab=vdd}
T {bypass, under 160 ohm at ss_cold} 140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1100 0 0 {name=R17 W=0.35 L=47.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1070 0 0 {name=l105 lab=s0}
C {lab_pin.sym} 420 1130 0 0 {name=l106 lab=vbn_stop}
C {lab_pin.sym} 400 1100 0 0 {name=l107 lab=vss}
T {fixed part, puts ss_cold and ff_hot a few codes from the ends} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1070 0 0 {name=l112 lab=vbn_stop}
C {lab_pin.sym} 1040 1100 0 0 {name=l113 lab=enb}
C {lab_pin.sym} 1080 1130 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1080 1100 0 0 {name=l115 lab=vss}
T {holds the stop line off when disabled} 1100 1140 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1500 0 0 {name=M4A L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=m4at lab=vbn_start}
C {lab_pin.sym} 80 1500 0 0 {name=m4ag lab=vbn_start}
C {lab_pin.sym} 120 1530 0 0 {name=m4as lab=m4_1_1}
C {lab_pin.sym} 120 1500 0 0 {name=m4ab lab=vss}
T {diode, 3x3 of the starve unit for a third of its mismatch} 140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1500 0 0 {name=M4B L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M4, as M4A} 460 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1470 0 0 {name=m4bt lab=m4_1_1}
C {lab_pin.sym} 400 1500 0 0 {name=m4bg lab=vbn_start}
C {lab_pin.sym} 440 1530 0 0 {name=m4bs lab=m4_1_2}
C {lab_pin.sym} 440 1500 0 0 {name=m4bb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1500 0 0 {name=M4C L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M4, as M4A} 780 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1470 0 0 {name=m4ct lab=m4_1_2}
C {lab_pin.sym} 720 1500 0 0 {name=m4cg lab=vbn_start}
C {lab_pin.sym} 760 1530 0 0 {name=m4cs lab=vss}
C {lab_pin.sym} 760 1500 0 0 {name=m4cb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1500 0 0 {name=M4D L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M4, as M4A} 1100 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1470 0 0 {name=m4dt lab=vbn_start}
C {lab_pin.sym} 1040 1500 0 0 {name=m4dg lab=vbn_start}
C {lab_pin.sym} 1080 1530 0 0 {name=m4ds lab=m4_2_1}
C {lab_pin.sym} 1080 1500 0 0 {name=m4db lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1500 0 0 {name=M4E L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M4, as M4A} 1420 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1470 0 0 {name=m4et lab=m4_2_1}
C {lab_pin.sym} 1360 1500 0 0 {name=m4eg lab=vbn_start}
C {lab_pin.sym} 1400 1530 0 0 {name=m4es lab=m4_2_2}
C {lab_pin.sym} 1400 1500 0 0 {name=m4eb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1500 0 0 {name=M4F L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M4, as M4A} 1740 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 1470 0 0 {name=m4ft lab=m4_2_2}
C {lab_pin.sym} 1680 1500 0 0 {name=m4fg lab=vbn_start}
C {lab_pin.sym} 1720 1530 0 0 {name=m4fs lab=vss}
C {lab_pin.sym} 1720 1500 0 0 {name=m4fb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1500 0 0 {name=M4G L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M4, as M4A} 2060 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 1470 0 0 {name=m4gt lab=vbn_start}
C {lab_pin.sym} 2000 1500 0 0 {name=m4gg lab=vbn_start}
C {lab_pin.sym} 2040 1530 0 0 {name=m4gs lab=m4_3_1}
C {lab_pin.sym} 2040 1500 0 0 {name=m4gb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1500 0 0 {name=M4H L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M4, as M4A} 2380 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 1470 0 0 {name=m4ht lab=m4_3_1}
C {lab_pin.sym} 2320 1500 0 0 {name=m4hg lab=vbn_start}
C {lab_pin.sym} 2360 1530 0 0 {name=m4hs lab=m4_3_2}
C {lab_pin.sym} 2360 1500 0 0 {name=m4hb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 1500 0 0 {name=M4I L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M4, as M4A} 2700 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 1470 0 0 {name=m4it lab=m4_3_2}
C {lab_pin.sym} 2640 1500 0 0 {name=m4ig lab=vbn_start}
C {lab_pin.sym} 2680 1530 0 0 {name=m4is lab=vss}
C {lab_pin.sym} 2680 1500 0 0 {name=m4ib lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1700 0 0 {name=M6A L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1670 0 0 {name=m6at lab=vbp_start}
C {lab_pin.sym} 80 1700 0 0 {name=m6ag lab=vbn_start}
C {lab_pin.sym} 120 1730 0 0 {name=m6as lab=m6_1_1}
C {lab_pin.sym} 120 1700 0 0 {name=m6ab lab=vss}
T {copy, narrower units even the p and n starving currents} 140 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1700 0 0 {name=M6B L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M6, as M6A} 460 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1670 0 0 {name=m6bt lab=m6_1_1}
C {lab_pin.sym} 400 1700 0 0 {name=m6bg lab=vbn_start}
C {lab_pin.sym} 440 1730 0 0 {name=m6bs lab=m6_1_2}
C {lab_pin.sym} 440 1700 0 0 {name=m6bb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1700 0 0 {name=M6C L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M6, as M6A} 780 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1670 0 0 {name=m6ct lab=m6_1_2}
C {lab_pin.sym} 720 1700 0 0 {name=m6cg lab=vbn_start}
C {lab_pin.sym} 760 1730 0 0 {name=m6cs lab=vss}
C {lab_pin.sym} 760 1700 0 0 {name=m6cb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1700 0 0 {name=M6D L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M6, as M6A} 1100 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1670 0 0 {name=m6dt lab=vbp_start}
C {lab_pin.sym} 1040 1700 0 0 {name=m6dg lab=vbn_start}
C {lab_pin.sym} 1080 1730 0 0 {name=m6ds lab=m6_2_1}
C {lab_pin.sym} 1080 1700 0 0 {name=m6db lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1700 0 0 {name=M6E L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M6, as M6A} 1420 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1670 0 0 {name=m6et lab=m6_2_1}
C {lab_pin.sym} 1360 1700 0 0 {name=m6eg lab=vbn_start}
C {lab_pin.sym} 1400 1730 0 0 {name=m6es lab=m6_2_2}
C {lab_pin.sym} 1400 1700 0 0 {name=m6eb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1700 0 0 {name=M6F L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M6, as M6A} 1740 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 1670 0 0 {name=m6ft lab=m6_2_2}
C {lab_pin.sym} 1680 1700 0 0 {name=m6fg lab=vbn_start}
C {lab_pin.sym} 1720 1730 0 0 {name=m6fs lab=vss}
C {lab_pin.sym} 1720 1700 0 0 {name=m6fb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1700 0 0 {name=M6G L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M6, as M6A} 2060 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 1670 0 0 {name=m6gt lab=vbp_start}
C {lab_pin.sym} 2000 1700 0 0 {name=m6gg lab=vbn_start}
C {lab_pin.sym} 2040 1730 0 0 {name=m6gs lab=m6_3_1}
C {lab_pin.sym} 2040 1700 0 0 {name=m6gb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1700 0 0 {name=M6H L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M6, as M6A} 2380 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 1670 0 0 {name=m6ht lab=m6_3_1}
C {lab_pin.sym} 2320 1700 0 0 {name=m6hg lab=vbn_start}
C {lab_pin.sym} 2360 1730 0 0 {name=m6hs lab=m6_3_2}
C {lab_pin.sym} 2360 1700 0 0 {name=m6hb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 1700 0 0 {name=M6I L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M6, as M6A} 2700 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 1670 0 0 {name=m6it lab=m6_3_2}
C {lab_pin.sym} 2640 1700 0 0 {name=m6ig lab=vbn_start}
C {lab_pin.sym} 2680 1730 0 0 {name=m6is lab=vss}
C {lab_pin.sym} 2680 1700 0 0 {name=m6ib lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1900 0 0 {name=M7A L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1870 0 0 {name=m7at lab=m7_1_1}
C {lab_pin.sym} 80 1900 0 0 {name=m7ag lab=vbp_start}
C {lab_pin.sym} 120 1930 0 0 {name=m7as lab=vbp_start}
C {lab_pin.sym} 120 1900 0 0 {name=m7ab lab=vdd}
T {p diode, 3x3 of the p starve unit} 140 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1900 0 0 {name=M7B L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M7, as M7A} 460 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1870 0 0 {name=m7bt lab=m7_1_2}
C {lab_pin.sym} 400 1900 0 0 {name=m7bg lab=vbp_start}
C {lab_pin.sym} 440 1930 0 0 {name=m7bs lab=m7_1_1}
C {lab_pin.sym} 440 1900 0 0 {name=m7bb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 1900 0 0 {name=M7C L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M7, as M7A} 780 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1870 0 0 {name=m7ct lab=vdd}
C {lab_pin.sym} 720 1900 0 0 {name=m7cg lab=vbp_start}
C {lab_pin.sym} 760 1930 0 0 {name=m7cs lab=m7_1_2}
C {lab_pin.sym} 760 1900 0 0 {name=m7cb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 1900 0 0 {name=M7D L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M7, as M7A} 1100 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1870 0 0 {name=m7dt lab=m7_2_1}
C {lab_pin.sym} 1040 1900 0 0 {name=m7dg lab=vbp_start}
C {lab_pin.sym} 1080 1930 0 0 {name=m7ds lab=vbp_start}
C {lab_pin.sym} 1080 1900 0 0 {name=m7db lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1900 0 0 {name=M7E L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M7, as M7A} 1420 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 1870 0 0 {name=m7et lab=m7_2_2}
C {lab_pin.sym} 1360 1900 0 0 {name=m7eg lab=vbp_start}
C {lab_pin.sym} 1400 1930 0 0 {name=m7es lab=m7_2_1}
C {lab_pin.sym} 1400 1900 0 0 {name=m7eb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1900 0 0 {name=M7F L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M7, as M7A} 1740 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 1870 0 0 {name=m7ft lab=vdd}
C {lab_pin.sym} 1680 1900 0 0 {name=m7fg lab=vbp_start}
C {lab_pin.sym} 1720 1930 0 0 {name=m7fs lab=m7_2_2}
C {lab_pin.sym} 1720 1900 0 0 {name=m7fb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 1900 0 0 {name=M7G L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M7, as M7A} 2060 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 1870 0 0 {name=m7gt lab=m7_3_1}
C {lab_pin.sym} 2000 1900 0 0 {name=m7gg lab=vbp_start}
C {lab_pin.sym} 2040 1930 0 0 {name=m7gs lab=vbp_start}
C {lab_pin.sym} 2040 1900 0 0 {name=m7gb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1900 0 0 {name=M7H L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M7, as M7A} 2380 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 1870 0 0 {name=m7ht lab=m7_3_2}
C {lab_pin.sym} 2320 1900 0 0 {name=m7hg lab=vbp_start}
C {lab_pin.sym} 2360 1930 0 0 {name=m7hs lab=m7_3_1}
C {lab_pin.sym} 2360 1900 0 0 {name=m7hb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 1900 0 0 {name=M7I L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M7, as M7A} 2700 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 1870 0 0 {name=m7it lab=vdd}
C {lab_pin.sym} 2640 1900 0 0 {name=m7ig lab=vbp_start}
C {lab_pin.sym} 2680 1930 0 0 {name=m7is lab=m7_3_2}
C {lab_pin.sym} 2680 1900 0 0 {name=m7ib lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2100 0 0 {name=M14A L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2070 0 0 {name=m14at lab=vbn_stop}
C {lab_pin.sym} 80 2100 0 0 {name=m14ag lab=vbn_stop}
C {lab_pin.sym} 120 2130 0 0 {name=m14as lab=m14_1_1}
C {lab_pin.sym} 120 2100 0 0 {name=m14ab lab=vss}
T {diode, 3x3 of the starve unit for a third of its mismatch} 140 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2100 0 0 {name=M14B L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M14, as M14A} 460 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2070 0 0 {name=m14bt lab=m14_1_1}
C {lab_pin.sym} 400 2100 0 0 {name=m14bg lab=vbn_stop}
C {lab_pin.sym} 440 2130 0 0 {name=m14bs lab=m14_1_2}
C {lab_pin.sym} 440 2100 0 0 {name=m14bb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 2100 0 0 {name=M14C L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M14, as M14A} 780 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 2070 0 0 {name=m14ct lab=m14_1_2}
C {lab_pin.sym} 720 2100 0 0 {name=m14cg lab=vbn_stop}
C {lab_pin.sym} 760 2130 0 0 {name=m14cs lab=vss}
C {lab_pin.sym} 760 2100 0 0 {name=m14cb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2100 0 0 {name=M14D L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M14, as M14A} 1100 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 2070 0 0 {name=m14dt lab=vbn_stop}
C {lab_pin.sym} 1040 2100 0 0 {name=m14dg lab=vbn_stop}
C {lab_pin.sym} 1080 2130 0 0 {name=m14ds lab=m14_2_1}
C {lab_pin.sym} 1080 2100 0 0 {name=m14db lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 2100 0 0 {name=M14E L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M14, as M14A} 1420 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 2070 0 0 {name=m14et lab=m14_2_1}
C {lab_pin.sym} 1360 2100 0 0 {name=m14eg lab=vbn_stop}
C {lab_pin.sym} 1400 2130 0 0 {name=m14es lab=m14_2_2}
C {lab_pin.sym} 1400 2100 0 0 {name=m14eb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 2100 0 0 {name=M14F L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M14, as M14A} 1740 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 2070 0 0 {name=m14ft lab=m14_2_2}
C {lab_pin.sym} 1680 2100 0 0 {name=m14fg lab=vbn_stop}
C {lab_pin.sym} 1720 2130 0 0 {name=m14fs lab=vss}
C {lab_pin.sym} 1720 2100 0 0 {name=m14fb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 2100 0 0 {name=M14G L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M14, as M14A} 2060 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 2070 0 0 {name=m14gt lab=vbn_stop}
C {lab_pin.sym} 2000 2100 0 0 {name=m14gg lab=vbn_stop}
C {lab_pin.sym} 2040 2130 0 0 {name=m14gs lab=m14_3_1}
C {lab_pin.sym} 2040 2100 0 0 {name=m14gb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 2100 0 0 {name=M14H L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M14, as M14A} 2380 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 2070 0 0 {name=m14ht lab=m14_3_1}
C {lab_pin.sym} 2320 2100 0 0 {name=m14hg lab=vbn_stop}
C {lab_pin.sym} 2360 2130 0 0 {name=m14hs lab=m14_3_2}
C {lab_pin.sym} 2360 2100 0 0 {name=m14hb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 2100 0 0 {name=M14I L=0.5 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M14, as M14A} 2700 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 2070 0 0 {name=m14it lab=m14_3_2}
C {lab_pin.sym} 2640 2100 0 0 {name=m14ig lab=vbn_stop}
C {lab_pin.sym} 2680 2130 0 0 {name=m14is lab=vss}
C {lab_pin.sym} 2680 2100 0 0 {name=m14ib lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2300 0 0 {name=M16A L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2270 0 0 {name=m16at lab=vbp_stop}
C {lab_pin.sym} 80 2300 0 0 {name=m16ag lab=vbn_stop}
C {lab_pin.sym} 120 2330 0 0 {name=m16as lab=m16_1_1}
C {lab_pin.sym} 120 2300 0 0 {name=m16ab lab=vss}
T {copy, narrower units even the p and n starving currents} 140 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2300 0 0 {name=M16B L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M16, as M16A} 460 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2270 0 0 {name=m16bt lab=m16_1_1}
C {lab_pin.sym} 400 2300 0 0 {name=m16bg lab=vbn_stop}
C {lab_pin.sym} 440 2330 0 0 {name=m16bs lab=m16_1_2}
C {lab_pin.sym} 440 2300 0 0 {name=m16bb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 2300 0 0 {name=M16C L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M16, as M16A} 780 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 2270 0 0 {name=m16ct lab=m16_1_2}
C {lab_pin.sym} 720 2300 0 0 {name=m16cg lab=vbn_stop}
C {lab_pin.sym} 760 2330 0 0 {name=m16cs lab=vss}
C {lab_pin.sym} 760 2300 0 0 {name=m16cb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 2300 0 0 {name=M16D L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M16, as M16A} 1100 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 2270 0 0 {name=m16dt lab=vbp_stop}
C {lab_pin.sym} 1040 2300 0 0 {name=m16dg lab=vbn_stop}
C {lab_pin.sym} 1080 2330 0 0 {name=m16ds lab=m16_2_1}
C {lab_pin.sym} 1080 2300 0 0 {name=m16db lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 2300 0 0 {name=M16E L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M16, as M16A} 1420 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 2270 0 0 {name=m16et lab=m16_2_1}
C {lab_pin.sym} 1360 2300 0 0 {name=m16eg lab=vbn_stop}
C {lab_pin.sym} 1400 2330 0 0 {name=m16es lab=m16_2_2}
C {lab_pin.sym} 1400 2300 0 0 {name=m16eb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 2300 0 0 {name=M16F L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M16, as M16A} 1740 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 2270 0 0 {name=m16ft lab=m16_2_2}
C {lab_pin.sym} 1680 2300 0 0 {name=m16fg lab=vbn_stop}
C {lab_pin.sym} 1720 2330 0 0 {name=m16fs lab=vss}
C {lab_pin.sym} 1720 2300 0 0 {name=m16fb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 2300 0 0 {name=M16G L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M16, as M16A} 2060 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 2270 0 0 {name=m16gt lab=vbp_stop}
C {lab_pin.sym} 2000 2300 0 0 {name=m16gg lab=vbn_stop}
C {lab_pin.sym} 2040 2330 0 0 {name=m16gs lab=m16_3_1}
C {lab_pin.sym} 2040 2300 0 0 {name=m16gb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 2300 0 0 {name=M16H L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M16, as M16A} 2380 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 2270 0 0 {name=m16ht lab=m16_3_1}
C {lab_pin.sym} 2320 2300 0 0 {name=m16hg lab=vbn_stop}
C {lab_pin.sym} 2360 2330 0 0 {name=m16hs lab=m16_3_2}
C {lab_pin.sym} 2360 2300 0 0 {name=m16hb lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 2300 0 0 {name=M16I L=0.5 W=4.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit of M16, as M16A} 2700 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 2270 0 0 {name=m16it lab=m16_3_2}
C {lab_pin.sym} 2640 2300 0 0 {name=m16ig lab=vbn_stop}
C {lab_pin.sym} 2680 2330 0 0 {name=m16is lab=vss}
C {lab_pin.sym} 2680 2300 0 0 {name=m16ib lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2500 0 0 {name=M17A L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2470 0 0 {name=m17at lab=m17_1_1}
C {lab_pin.sym} 80 2500 0 0 {name=m17ag lab=vbp_stop}
C {lab_pin.sym} 120 2530 0 0 {name=m17as lab=vbp_stop}
C {lab_pin.sym} 120 2500 0 0 {name=m17ab lab=vdd}
T {p diode, 3x3 of the p starve unit} 140 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2500 0 0 {name=M17B L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M17, as M17A} 460 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 2470 0 0 {name=m17bt lab=m17_1_2}
C {lab_pin.sym} 400 2500 0 0 {name=m17bg lab=vbp_stop}
C {lab_pin.sym} 440 2530 0 0 {name=m17bs lab=m17_1_1}
C {lab_pin.sym} 440 2500 0 0 {name=m17bb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 2500 0 0 {name=M17C L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M17, as M17A} 780 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 2470 0 0 {name=m17ct lab=vdd}
C {lab_pin.sym} 720 2500 0 0 {name=m17cg lab=vbp_stop}
C {lab_pin.sym} 760 2530 0 0 {name=m17cs lab=m17_1_2}
C {lab_pin.sym} 760 2500 0 0 {name=m17cb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 2500 0 0 {name=M17D L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M17, as M17A} 1100 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 2470 0 0 {name=m17dt lab=m17_2_1}
C {lab_pin.sym} 1040 2500 0 0 {name=m17dg lab=vbp_stop}
C {lab_pin.sym} 1080 2530 0 0 {name=m17ds lab=vbp_stop}
C {lab_pin.sym} 1080 2500 0 0 {name=m17db lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2500 0 0 {name=M17E L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M17, as M17A} 1420 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 2470 0 0 {name=m17et lab=m17_2_2}
C {lab_pin.sym} 1360 2500 0 0 {name=m17eg lab=vbp_stop}
C {lab_pin.sym} 1400 2530 0 0 {name=m17es lab=m17_2_1}
C {lab_pin.sym} 1400 2500 0 0 {name=m17eb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2500 0 0 {name=M17F L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M17, as M17A} 1740 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 2470 0 0 {name=m17ft lab=vdd}
C {lab_pin.sym} 1680 2500 0 0 {name=m17fg lab=vbp_stop}
C {lab_pin.sym} 1720 2530 0 0 {name=m17fs lab=m17_2_2}
C {lab_pin.sym} 1720 2500 0 0 {name=m17fb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2500 0 0 {name=M17G L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M17, as M17A} 2060 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 2470 0 0 {name=m17gt lab=m17_3_1}
C {lab_pin.sym} 2000 2500 0 0 {name=m17gg lab=vbp_stop}
C {lab_pin.sym} 2040 2530 0 0 {name=m17gs lab=vbp_stop}
C {lab_pin.sym} 2040 2500 0 0 {name=m17gb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 2500 0 0 {name=M17H L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M17, as M17A} 2380 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 2470 0 0 {name=m17ht lab=m17_3_2}
C {lab_pin.sym} 2320 2500 0 0 {name=m17hg lab=vbp_stop}
C {lab_pin.sym} 2360 2530 0 0 {name=m17hs lab=m17_3_1}
C {lab_pin.sym} 2360 2500 0 0 {name=m17hb lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 2500 0 0 {name=M17I L=0.5 W=5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
T {unit of M17, as M17A} 2700 2540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 2470 0 0 {name=m17it lab=vdd}
C {lab_pin.sym} 2640 2500 0 0 {name=m17ig lab=vbp_stop}
C {lab_pin.sym} 2680 2530 0 0 {name=m17is lab=m17_3_2}
C {lab_pin.sym} 2680 2500 0 0 {name=m17ib lab=vdd}
