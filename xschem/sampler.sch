v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vin}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ramp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trk}
C {ipin.sym} -400 200 0 0 {name=p6 lab=conv}
C {iopin.sym} -400 240 0 0 {name=p7 lab=top}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p101 lab=trk_b}
C {lab_pin.sym} -20 0 0 0 {name=p102 lab=trk}
C {lab_pin.sym} 20 -30 0 0 {name=p103 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=p104 lab=vdd}
T {local complement of trk} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p105 lab=trk_b}
C {lab_pin.sym} 380 0 0 0 {name=p106 lab=trk}
C {lab_pin.sym} 420 30 0 0 {name=p107 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p108 lab=vss}
T {local complement of trk} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=p109 lab=conv_b}
C {lab_pin.sym} 780 0 0 0 {name=p110 lab=conv}
C {lab_pin.sym} 820 -30 0 0 {name=p111 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=p112 lab=vdd}
T {local complement of conv} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p113 lab=conv_b}
C {lab_pin.sym} 1180 0 0 0 {name=p114 lab=conv}
C {lab_pin.sym} 1220 30 0 0 {name=p115 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=p116 lab=vss}
T {local complement of conv} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=p117 lab=vin}
C {lab_pin.sym} 1580 0 0 0 {name=p118 lab=trk}
C {lab_pin.sym} 1620 30 0 0 {name=p119 lab=bot}
C {lab_pin.sym} 1620 0 0 0 {name=p120 lab=vss}
T {lvt, ron under 10k at ss cold} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M4 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=p121 lab=vin}
C {lab_pin.sym} 1980 0 0 0 {name=p122 lab=trk_b}
C {lab_pin.sym} 2020 -30 0 0 {name=p123 lab=bot}
C {lab_pin.sym} 2020 0 0 0 {name=p124 lab=vdd}
T {lvt, covers the upper span} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p125 lab=ramp}
C {lab_pin.sym} -20 300 0 0 {name=p126 lab=conv}
C {lab_pin.sym} 20 330 0 0 {name=p127 lab=bot}
C {lab_pin.sym} 20 300 0 0 {name=p128 lab=vss}
T {same as the track gate} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M6 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=p129 lab=ramp}
C {lab_pin.sym} 380 300 0 0 {name=p130 lab=conv_b}
C {lab_pin.sym} 420 270 0 0 {name=p131 lab=bot}
C {lab_pin.sym} 420 300 0 0 {name=p132 lab=vdd}
T {narrower than the track gate, its channel charge bows the ramp} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C1 W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=p133 lab=top}
C {lab_pin.sym} 800 330 0 0 {name=p134 lab=bot}
T {1 pF, kT/C of 64 uV} 840 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=p135 lab=bot}
C {lab_pin.sym} 1200 330 0 0 {name=p136 lab=vss}
T {bottom plate wire, estimate} 1240 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 300 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 1600 270 0 0 {name=p137 lab=top}
C {lab_pin.sym} 1600 330 0 0 {name=p138 lab=vss}
T {top plate wire, estimate} 1640 340 0 0 0.2 0.2 {}
