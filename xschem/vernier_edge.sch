v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=cmp}
C {ipin.sym} -200 120 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 160 0 0 {name=p4 lab=arm}
C {ipin.sym} -200 200 0 0 {name=p5 lab=vrst}
C {opin.sym} -200 240 0 0 {name=p6 lab=start}
C {opin.sym} -200 280 0 0 {name=p7 lab=stop}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=rstn}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vrst}
C {lab_pin.sym} 120 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {reset inverter, drives three gates} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=rstn}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=vrst}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {reset inverter} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 130 0 0 {name=l9 lab=setn}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=cmp}
C {lab_pin.sym} 760 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=vdd}
T {set nand, fast edge from cmp} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 100 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 130 0 0 {name=l13 lab=setn}
C {lab_pin.sym} 1040 100 0 0 {name=l14 lab=arm}
C {lab_pin.sym} 1080 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l16 lab=vdd}
T {set nand} 1100 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=M5 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l17 lab=setn}
C {lab_pin.sym} 1360 100 0 0 {name=l18 lab=cmp}
C {lab_pin.sym} 1400 130 0 0 {name=l19 lab=xs}
C {lab_pin.sym} 1400 100 0 0 {name=l20 lab=vss}
T {set nand, cmp nearest the output for speed} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l21 lab=xs}
C {lab_pin.sym} 1680 100 0 0 {name=l22 lab=arm}
C {lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {set nand} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M7 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 330 0 0 {name=l25 lab=start}
C {lab_pin.sym} 80 300 0 0 {name=l26 lab=setn}
C {lab_pin.sym} 120 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 120 300 0 0 {name=l28 lab=vdd}
T {latch nand, drives the first delay latch} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l29 lab=start}
C {lab_pin.sym} 400 300 0 0 {name=l30 lab=startn}
C {lab_pin.sym} 440 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 440 300 0 0 {name=l32 lab=vdd}
T {latch nand} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l33 lab=start}
C {lab_pin.sym} 720 300 0 0 {name=l34 lab=startn}
C {lab_pin.sym} 760 330 0 0 {name=l35 lab=xl}
C {lab_pin.sym} 760 300 0 0 {name=l36 lab=vss}
T {latch nand} 780 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 300 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 270 0 0 {name=l37 lab=xl}
C {lab_pin.sym} 1040 300 0 0 {name=l38 lab=setn}
C {lab_pin.sym} 1080 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1080 300 0 0 {name=l40 lab=vss}
T {latch nand} 1100 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 330 0 0 {name=l41 lab=startn}
C {lab_pin.sym} 1360 300 0 0 {name=l42 lab=start}
C {lab_pin.sym} 1400 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1400 300 0 0 {name=l44 lab=vdd}
T {latch nand, cleared by vrst only} 1420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 330 0 0 {name=l45 lab=startn}
C {lab_pin.sym} 1680 300 0 0 {name=l46 lab=rstn}
C {lab_pin.sym} 1720 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 300 0 0 {name=l48 lab=vdd}
T {latch nand} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l49 lab=startn}
C {lab_pin.sym} 80 500 0 0 {name=l50 lab=start}
C {lab_pin.sym} 120 530 0 0 {name=l51 lab=xm}
C {lab_pin.sym} 120 500 0 0 {name=l52 lab=vss}
T {latch nand} 140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 500 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l53 lab=xm}
C {lab_pin.sym} 400 500 0 0 {name=l54 lab=rstn}
C {lab_pin.sym} 440 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 500 0 0 {name=l56 lab=vss}
T {latch nand} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 500 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 530 0 0 {name=l57 lab=clkb}
C {lab_pin.sym} 720 500 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 760 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 760 500 0 0 {name=l60 lab=vdd}
T {clock inverter, sharp edge for the race} 780 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 500 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 470 0 0 {name=l61 lab=clkb}
C {lab_pin.sym} 1040 500 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1080 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1080 500 0 0 {name=l64 lab=vss}
T {clock inverter} 1100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 500 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 530 0 0 {name=l65 lab=clkd}
C {lab_pin.sym} 1360 500 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 1400 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1400 500 0 0 {name=l68 lab=vdd}
T {clock inverter} 1420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 0 0 {name=l69 lab=clkd}
C {lab_pin.sym} 1680 500 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 1720 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1720 500 0 0 {name=l72 lab=vss}
T {clock inverter} 1740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {name=l73 lab=enn}
C {lab_pin.sym} 80 700 0 0 {name=l74 lab=rstn}
C {lab_pin.sym} 120 670 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 120 700 0 0 {name=l76 lab=vdd}
T {clears the enable on vrst} 140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l77 lab=enn}
C {lab_pin.sym} 400 700 0 0 {name=l78 lab=start}
C {lab_pin.sym} 440 730 0 0 {name=l79 lab=xe}
C {lab_pin.sym} 440 700 0 0 {name=l80 lab=vss}
T {wide so a late start resolves fast} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 700 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 670 0 0 {name=l81 lab=xe}
C {lab_pin.sym} 720 700 0 0 {name=l82 lab=clkb}
C {lab_pin.sym} 760 730 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 760 700 0 0 {name=l84 lab=vss}
T {wide so a late start resolves fast} 780 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 700 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 730 0 0 {name=l85 lab=en}
C {lab_pin.sym} 1040 700 0 0 {name=l86 lab=enn}
C {lab_pin.sym} 1080 670 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l88 lab=vdd}
T {enable inverter, high gain at the trip} 1100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 700 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l89 lab=en}
C {lab_pin.sym} 1360 700 0 0 {name=l90 lab=enn}
C {lab_pin.sym} 1400 730 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1400 700 0 0 {name=l92 lab=vss}
T {enable inverter} 1420 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 700 0 0 {name=M24 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 730 0 0 {name=l93 lab=enn}
C {lab_pin.sym} 1680 700 0 0 {name=l94 lab=en}
C {lab_pin.sym} 1720 670 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1720 700 0 0 {name=l96 lab=vdd}
T {keeper, weak against the set stack} 1740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M25 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=l97 lab=enn}
C {lab_pin.sym} 80 900 0 0 {name=l98 lab=en}
C {lab_pin.sym} 120 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 120 900 0 0 {name=l100 lab=vss}
T {keeper, holds the set state through clk high} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 900 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l101 lab=stopn}
C {lab_pin.sym} 400 900 0 0 {name=l102 lab=rstn}
C {lab_pin.sym} 440 870 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 440 900 0 0 {name=l104 lab=vdd}
T {clears the stop on vrst} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 900 0 0 {name=M27 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 870 0 0 {name=l105 lab=stopn}
C {lab_pin.sym} 720 900 0 0 {name=l106 lab=clkd}
C {lab_pin.sym} 760 930 0 0 {name=l107 lab=xt}
C {lab_pin.sym} 760 900 0 0 {name=l108 lab=vss}
T {clock nearest the output, sets the launch delay} 780 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 900 0 0 {name=M28 L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 870 0 0 {name=l109 lab=xt}
C {lab_pin.sym} 1040 900 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1080 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1080 900 0 0 {name=l112 lab=vss}
T {launch stack} 1100 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 900 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 930 0 0 {name=l113 lab=stop}
C {lab_pin.sym} 1360 900 0 0 {name=l114 lab=stopn}
C {lab_pin.sym} 1400 870 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1400 900 0 0 {name=l116 lab=vdd}
T {stop driver, sized to set the start-stop offset} 1420 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 870 0 0 {name=l117 lab=stop}
C {lab_pin.sym} 1680 900 0 0 {name=l118 lab=stopn}
C {lab_pin.sym} 1720 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1720 900 0 0 {name=l120 lab=vss}
T {stop driver, sized to set the start-stop offset} 1740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=M31 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1130 0 0 {name=l121 lab=stopn}
C {lab_pin.sym} 80 1100 0 0 {name=l122 lab=stop}
C {lab_pin.sym} 120 1070 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 120 1100 0 0 {name=l124 lab=vdd}
T {keeper, weak against the launch stack} 140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=M32 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l125 lab=stopn}
C {lab_pin.sym} 400 1100 0 0 {name=l126 lab=stop}
C {lab_pin.sym} 440 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 440 1100 0 0 {name=l128 lab=vss}
T {keeper, holds the stop until vrst} 460 1140 0 0 0.2 0.2 {}
