v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=bias_en}
C {opin.sym} -400 120 0 0 {name=p4 lab=icmp}
C {opin.sym} -400 160 0 0 {name=p5 lab=iramp}
C {opin.sym} -400 200 0 0 {name=p6 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p101 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=p102 lab=bias_en}
C {lab_pin.sym} 20 -30 0 0 {name=p103 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=p104 lab=vdd}
T {local complement of bias_en} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p105 lab=en_b}
C {lab_pin.sym} 380 0 0 0 {name=p106 lab=bias_en}
C {lab_pin.sym} 420 30 0 0 {name=p107 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p108 lab=vss}
T {local complement of bias_en} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p109 lab=vn}
C {lab_pin.sym} 780 0 0 0 {name=p110 lab=vn}
C {lab_pin.sym} 820 30 0 0 {name=p111 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=p112 lab=vss}
T {long core diode} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p113 lab=vp}
C {lab_pin.sym} 1180 0 0 0 {name=p114 lab=vn}
C {lab_pin.sym} 1220 30 0 0 {name=p115 lab=rs}
C {lab_pin.sym} 1220 0 0 0 {name=p116 lab=vss}
T {four times M2} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R1 L=16.6 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=p117 lab=rs}
C {lab_pin.sym} 1600 30 0 0 {name=p118 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=p119 lab=vss}
T {sets the core current} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=p120 lab=vn}
C {lab_pin.sym} 1980 0 0 0 {name=p121 lab=vp}
C {lab_pin.sym} 2020 -30 0 0 {name=p122 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=p123 lab=vdd}
T {lvt, headroom at 1.62 V} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M5 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=p124 lab=vp}
C {lab_pin.sym} -20 300 0 0 {name=p125 lab=vp}
C {lab_pin.sym} 20 270 0 0 {name=p126 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=p127 lab=vdd}
T {lvt, headroom at 1.62 V} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=p128 lab=vp}
C {lab_pin.sym} 380 300 0 0 {name=p129 lab=bias_en}
C {lab_pin.sym} 420 270 0 0 {name=p130 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=p131 lab=vdd}
T {turns the mirror off} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=p132 lab=vn}
C {lab_pin.sym} 780 300 0 0 {name=p133 lab=en_b}
C {lab_pin.sym} 820 330 0 0 {name=p134 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=p135 lab=vss}
T {holds the core at zero} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=p136 lab=st}
C {lab_pin.sym} 1180 300 0 0 {name=p137 lab=en_b}
C {lab_pin.sym} 1220 270 0 0 {name=p138 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=p139 lab=vdd}
T {long and weak, M9 overrides it} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M9 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=p140 lab=st}
C {lab_pin.sym} 1580 300 0 0 {name=p141 lab=vn}
C {lab_pin.sym} 1620 330 0 0 {name=p142 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=p143 lab=vss}
T {pulls st low once running} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=p144 lab=vp}
C {lab_pin.sym} 1980 300 0 0 {name=p145 lab=st}
C {lab_pin.sym} 2020 330 0 0 {name=p146 lab=vn}
C {lab_pin.sym} 2020 300 0 0 {name=p147 lab=vss}
T {start-up kick} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p148 lab=st}
C {lab_pin.sym} -20 600 0 0 {name=p149 lab=en_b}
C {lab_pin.sym} 20 630 0 0 {name=p150 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=p151 lab=vss}
T {start-up off when disabled} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M12 W=4 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=p152 lab=icmp}
C {lab_pin.sym} 380 600 0 0 {name=p153 lab=vp}
C {lab_pin.sym} 420 570 0 0 {name=p154 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=p155 lab=vdd}
T {twice the core current} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M13 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=p156 lab=nb}
C {lab_pin.sym} 780 600 0 0 {name=p157 lab=vp}
C {lab_pin.sym} 820 570 0 0 {name=p158 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=p159 lab=vdd}
T {feeds the vgs/r cell} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M14 W=60 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p160 lab=nb}
C {lab_pin.sym} 1180 600 0 0 {name=p161 lab=na}
C {lab_pin.sym} 1220 630 0 0 {name=p162 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=p163 lab=vss}
T {short and weakly inverted, vgs tracks r and c, 18 um2 for its flicker noise} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=M15 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=p164 lab=iramp}
C {lab_pin.sym} 1580 600 0 0 {name=p165 lab=nb}
C {lab_pin.sym} 1620 630 0 0 {name=p166 lab=na}
C {lab_pin.sym} 1620 600 0 0 {name=p167 lab=vss}
T {lvt and wide for headroom at 1.62 V} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 600 0 0 {name=R2 L=41 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=p168 lab=na}
C {lab_pin.sym} 2000 630 0 0 {name=p169 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=p170 lab=vss}
T {vgs/r, spread follows the mim; L=41 for 12.7 uA, three times the first cut for less ramp noise} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=p171 lab=nb}
C {lab_pin.sym} 0 930 0 0 {name=p172 lab=vss}
T {compensates the vgs/r loop} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=p173 lab=nb}
C {lab_pin.sym} 380 900 0 0 {name=p174 lab=en_b}
C {lab_pin.sym} 420 930 0 0 {name=p175 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=p176 lab=vss}
T {holds the vgs/r cell off, leakage would start it} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=p177 lab=dtop}
C {lab_pin.sym} 780 900 0 0 {name=p178 lab=en_b}
C {lab_pin.sym} 820 870 0 0 {name=p179 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=p180 lab=vdd}
T {divider switch} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=R3 L=105.3 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=p181 lab=dtop}
C {lab_pin.sym} 1200 930 0 0 {name=p182 lab=vcm}
C {lab_pin.sym} 1180 900 0 0 {name=p183 lab=vss}
T {8 of 25 units} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 900 0 0 {name=R4 L=224.4 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=p184 lab=vcm}
C {lab_pin.sym} 1600 930 0 0 {name=p185 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=p186 lab=vss}
T {17 of 25 units} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=C2 W=44.7 L=44.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=p187 lab=vcm}
C {lab_pin.sym} 2000 930 0 0 {name=p188 lab=vss}
T {4 pF, tau 260 ns: holds the preamp kick at the trip to a third of an LSB} 2040 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 200 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 2300 170 0 0 {name=p300 lab=icmp}
C {lab_pin.sym} 2300 230 0 0 {name=p301 lab=vss}
T {wire estimate: icmp route to the comparator, about 150 um} 2330 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 320 0 0 {name=Cw2 value=20f}
C {lab_pin.sym} 2300 290 0 0 {name=p302 lab=iramp}
C {lab_pin.sym} 2300 350 0 0 {name=p303 lab=vss}
T {wire estimate: iramp route to the ramp, about 150 um} 2330 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 440 0 0 {name=Cw3 value=30f}
C {lab_pin.sym} 2300 410 0 0 {name=p304 lab=vcm}
C {lab_pin.sym} 2300 470 0 0 {name=p305 lab=vss}
T {wire estimate: vcm route to the comparator, about 200 um} 2330 430 0 0 0.2 0.2 {}
