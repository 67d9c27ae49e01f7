v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=top}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 160 0 0 {name=p5 lab=icmp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=az}
C {opin.sym} -400 240 0 0 {name=p7 lab=cmp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p101 lab=icmp}
C {lab_pin.sym} -20 0 0 0 {name=p102 lab=icmp}
C {lab_pin.sym} 20 30 0 0 {name=p103 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p104 lab=vss}
T {diode of the bias current} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=2 L=1 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p105 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=p106 lab=icmp}
C {lab_pin.sym} 420 30 0 0 {name=p107 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p108 lab=vss}
T {tail, three times icmp} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p109 lab=d1}
C {lab_pin.sym} 780 0 0 0 {name=p110 lab=vcm}
C {lab_pin.sym} 820 30 0 0 {name=p111 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=p112 lab=vss}
T {wide pair for gm and noise} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p113 lab=pre}
C {lab_pin.sym} 1180 0 0 0 {name=p114 lab=top}
C {lab_pin.sym} 1220 30 0 0 {name=p115 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=p116 lab=vss}
T {inverting input, auto-zeroed} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M5 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=p117 lab=d1}
C {lab_pin.sym} 1580 0 0 0 {name=p118 lab=d1}
C {lab_pin.sym} 1620 -30 0 0 {name=p119 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=p120 lab=vdd}
T {lvt for headroom, L=2 holds gain at high icmp} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=p121 lab=pre}
C {lab_pin.sym} 1980 0 0 0 {name=p122 lab=d1}
C {lab_pin.sym} 2020 -30 0 0 {name=p123 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=p124 lab=vdd}
T {lvt for headroom, L=2 holds gain at high icmp} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p125 lab=pre}
C {lab_pin.sym} -20 300 0 0 {name=p126 lab=az}
C {lab_pin.sym} 20 330 0 0 {name=p127 lab=top}
C {lab_pin.sym} 20 300 0 0 {name=p128 lab=vss}
T {small to limit injection} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=p129 lab=pre}
C {lab_pin.sym} 380 300 0 0 {name=p130 lab=az_b}
C {lab_pin.sym} 420 270 0 0 {name=p131 lab=top}
C {lab_pin.sym} 420 300 0 0 {name=p132 lab=vdd}
T {lvt passes vcm at ss cold, long and narrow for leakage at ff hot} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=p133 lab=az_b}
C {lab_pin.sym} 780 300 0 0 {name=p134 lab=az}
C {lab_pin.sym} 820 270 0 0 {name=p135 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=p136 lab=vdd}
T {local complement of az} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M9n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=p137 lab=az_b}
C {lab_pin.sym} 1180 300 0 0 {name=p138 lab=az}
C {lab_pin.sym} 1220 330 0 0 {name=p139 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=p140 lab=vss}
T {local complement of az} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=M10p W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=p141 lab=inv}
C {lab_pin.sym} 1580 300 0 0 {name=p142 lab=pre}
C {lab_pin.sym} 1620 270 0 0 {name=p143 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=p144 lab=vdd}
T {long, limits crowbar at vcm} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=p145 lab=inv}
C {lab_pin.sym} 1980 300 0 0 {name=p146 lab=pre}
C {lab_pin.sym} 2020 330 0 0 {name=p147 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=p148 lab=vss}
T {trips low, near the tail} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p149 lab=buf}
C {lab_pin.sym} -20 600 0 0 {name=p150 lab=inv}
C {lab_pin.sym} 20 570 0 0 {name=p151 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=p152 lab=vdd}
T {first buffer stage} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M11n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=p153 lab=buf}
C {lab_pin.sym} 380 600 0 0 {name=p154 lab=inv}
C {lab_pin.sym} 420 630 0 0 {name=p155 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=p156 lab=vss}
T {first buffer stage} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M12p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=p157 lab=cmp}
C {lab_pin.sym} 780 600 0 0 {name=p158 lab=buf}
C {lab_pin.sym} 820 570 0 0 {name=p159 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=p160 lab=vdd}
T {drives the vernier start} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M12n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p161 lab=cmp}
C {lab_pin.sym} 1180 600 0 0 {name=p162 lab=buf}
C {lab_pin.sym} 1220 630 0 0 {name=p163 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=p164 lab=vss}
T {drives the vernier start} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C1 W=7.1 L=7.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=p165 lab=pre}
C {lab_pin.sym} 1600 630 0 0 {name=p166 lab=vss}
T {100 fF, limits the noise band} 1640 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 600 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 2000 570 0 0 {name=p167 lab=pre}
C {lab_pin.sym} 2000 630 0 0 {name=p168 lab=vss}
T {preamp output wire, estimate} 2040 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 0 870 0 0 {name=p169 lab=cmp}
C {lab_pin.sym} 0 930 0 0 {name=p170 lab=vss}
T {output wire, estimate} 40 940 0 0 0.2 0.2 {}
