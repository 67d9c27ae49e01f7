v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=iramp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ramp_rst}
C {ipin.sym} -400 160 0 0 {name=p5 lab=rc0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=rc1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=rc2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=rc3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rc4}
C {opin.sym} -400 360 0 0 {name=p10 lab=ramp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=8 L=2 nf=1 mult=36 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p101 lab=xr}
C {lab_pin.sym} -20 0 0 0 {name=p102 lab=g}
C {lab_pin.sym} 20 -30 0 0 {name=p103 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=p104 lab=vdd}
T {reference, 36 units, so its noise reaches the ramp at about unity gain} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 W=40 L=0.5 nf=1 mult=9 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=p105 lab=g}
C {lab_pin.sym} 380 0 0 0 {name=p106 lab=iramp}
C {lab_pin.sym} 420 -30 0 0 {name=p107 lab=xr}
C {lab_pin.sym} 420 0 0 0 {name=p108 lab=vdd}
T {wide and weakly inverted, sets the vsd of the top devices} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R1 L=3.33 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=p109 lab=g}
C {lab_pin.sym} 800 30 0 0 {name=p110 lab=iramp}
C {lab_pin.sym} 780 0 0 0 {name=p111 lab=vss}
T {40 mV, splits the headroom between top and cascode} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 W=8 L=2 nf=1 mult=22 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=p112 lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=p113 lab=g}
C {lab_pin.sym} 1220 -30 0 0 {name=p114 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=p115 lab=vdd}
T {base, 22 units, small gates for a fast start} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M20 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=p116 lab=d0}
C {lab_pin.sym} 1580 0 0 0 {name=p117 lab=g}
C {lab_pin.sym} 1620 -30 0 0 {name=p118 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=p119 lab=vdd}
T {leg of 1 unit} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M21 W=8 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=p120 lab=d1}
C {lab_pin.sym} 1980 0 0 0 {name=p121 lab=g}
C {lab_pin.sym} 2020 -30 0 0 {name=p122 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=p123 lab=vdd}
T {leg of 2 units} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M22 W=8 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=p124 lab=d2}
C {lab_pin.sym} -20 300 0 0 {name=p125 lab=g}
C {lab_pin.sym} 20 270 0 0 {name=p126 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=p127 lab=vdd}
T {leg of 4 units} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M23 W=8 L=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=p128 lab=d3}
C {lab_pin.sym} 380 300 0 0 {name=p129 lab=g}
C {lab_pin.sym} 420 270 0 0 {name=p130 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=p131 lab=vdd}
T {leg of 8 units} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M24 W=8 L=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=p132 lab=d4}
C {lab_pin.sym} 780 300 0 0 {name=p133 lab=g}
C {lab_pin.sym} 820 270 0 0 {name=p134 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=p135 lab=vdd}
T {leg of 16 units} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M4 W=25 L=0.5 nf=2 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=p136 lab=ramp}
C {lab_pin.sym} 1180 300 0 0 {name=p137 lab=cb}
C {lab_pin.sym} 1220 270 0 0 {name=p138 lab=x}
C {lab_pin.sym} 1220 300 0 0 {name=p139 lab=vdd}
T {shared cascode with shared drains, narrow for a small nonlinear load, weakly inverted for 1.62 V} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M40 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=p140 lab=cb}
C {lab_pin.sym} 1580 300 0 0 {name=p141 lab=x}
C {lab_pin.sym} 1620 330 0 0 {name=p142 lab=tail}
C {lab_pin.sym} 1620 300 0 0 {name=p143 lab=vss}
T {long, a high vgs keeps cb clear of the tail} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M41 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=p144 lab=db}
C {lab_pin.sym} 1980 300 0 0 {name=p145 lab=xr}
C {lab_pin.sym} 2020 330 0 0 {name=p146 lab=tail}
C {lab_pin.sym} 2020 300 0 0 {name=p147 lab=vss}
T {same as M40} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M42 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=p148 lab=cb}
C {lab_pin.sym} -20 600 0 0 {name=p149 lab=db}
C {lab_pin.sym} 20 570 0 0 {name=p150 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=p151 lab=vdd}
T {long, for loop gain} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M43 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=p152 lab=db}
C {lab_pin.sym} 380 600 0 0 {name=p153 lab=db}
C {lab_pin.sym} 420 570 0 0 {name=p154 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=p155 lab=vdd}
T {long, for loop gain} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M44 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=p156 lab=tail}
C {lab_pin.sym} 780 600 0 0 {name=p157 lab=nt}
C {lab_pin.sym} 820 630 0 0 {name=p158 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=p159 lab=vss}
T {tail, mirrors M45} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M45 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=p160 lab=nt}
C {lab_pin.sym} 1180 600 0 0 {name=p161 lab=nt}
C {lab_pin.sym} 1220 630 0 0 {name=p162 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=p163 lab=vss}
T {takes the feed current} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M46 W=8 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=p164 lab=nt}
C {lab_pin.sym} 1580 600 0 0 {name=p165 lab=g}
C {lab_pin.sym} 1620 570 0 0 {name=p166 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=p167 lab=vdd}
T {two units, about 0.8 uA} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M5p W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=p168 lab=rc0_b}
C {lab_pin.sym} 1980 600 0 0 {name=p169 lab=rc0}
C {lab_pin.sym} 2020 570 0 0 {name=p170 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=p171 lab=vdd}
T {complement of rc0} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M5n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=p172 lab=rc0_b}
C {lab_pin.sym} -20 900 0 0 {name=p173 lab=rc0}
C {lab_pin.sym} 20 930 0 0 {name=p174 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=p175 lab=vss}
T {complement of rc0} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=p176 lab=x}
C {lab_pin.sym} 380 900 0 0 {name=p177 lab=rc0_b}
C {lab_pin.sym} 420 870 0 0 {name=p178 lab=d0}
C {lab_pin.sym} 420 900 0 0 {name=p179 lab=vdd}
T {drain switch, width follows the leg for an equal drop} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M6p W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=p188 lab=rc1_b}
C {lab_pin.sym} 1580 900 0 0 {name=p189 lab=rc1}
C {lab_pin.sym} 1620 870 0 0 {name=p190 lab=vdd}
C {lab_pin.sym} 1620 900 0 0 {name=p191 lab=vdd}
T {complement of rc1} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M6n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=p192 lab=rc1_b}
C {lab_pin.sym} 1980 900 0 0 {name=p193 lab=rc1}
C {lab_pin.sym} 2020 930 0 0 {name=p194 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=p195 lab=vss}
T {complement of rc1} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p196 lab=x}
C {lab_pin.sym} -20 1200 0 0 {name=p197 lab=rc1_b}
C {lab_pin.sym} 20 1170 0 0 {name=p198 lab=d1}
C {lab_pin.sym} 20 1200 0 0 {name=p199 lab=vdd}
T {drain switch, width follows the leg for an equal drop} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M7p W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=p208 lab=rc2_b}
C {lab_pin.sym} 1180 1200 0 0 {name=p209 lab=rc2}
C {lab_pin.sym} 1220 1170 0 0 {name=p210 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=p211 lab=vdd}
T {complement of rc2} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M7n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=p212 lab=rc2_b}
C {lab_pin.sym} 1580 1200 0 0 {name=p213 lab=rc2}
C {lab_pin.sym} 1620 1230 0 0 {name=p214 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=p215 lab=vss}
T {complement of rc2} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=p216 lab=x}
C {lab_pin.sym} 1980 1200 0 0 {name=p217 lab=rc2_b}
C {lab_pin.sym} 2020 1170 0 0 {name=p218 lab=d2}
C {lab_pin.sym} 2020 1200 0 0 {name=p219 lab=vdd}
T {drain switch, width follows the leg for an equal drop} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M8p W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=p228 lab=rc3_b}
C {lab_pin.sym} 780 1500 0 0 {name=p229 lab=rc3}
C {lab_pin.sym} 820 1470 0 0 {name=p230 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=p231 lab=vdd}
T {complement of rc3} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M8n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=p232 lab=rc3_b}
C {lab_pin.sym} 1180 1500 0 0 {name=p233 lab=rc3}
C {lab_pin.sym} 1220 1530 0 0 {name=p234 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=p235 lab=vss}
T {complement of rc3} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=p236 lab=x}
C {lab_pin.sym} 1580 1500 0 0 {name=p237 lab=rc3_b}
C {lab_pin.sym} 1620 1470 0 0 {name=p238 lab=d3}
C {lab_pin.sym} 1620 1500 0 0 {name=p239 lab=vdd}
T {drain switch, width follows the leg for an equal drop} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M9p W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=p248 lab=rc4_b}
C {lab_pin.sym} 380 1800 0 0 {name=p249 lab=rc4}
C {lab_pin.sym} 420 1770 0 0 {name=p250 lab=vdd}
C {lab_pin.sym} 420 1800 0 0 {name=p251 lab=vdd}
T {complement of rc4} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M9n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=p252 lab=rc4_b}
C {lab_pin.sym} 780 1800 0 0 {name=p253 lab=rc4}
C {lab_pin.sym} 820 1830 0 0 {name=p254 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=p255 lab=vss}
T {complement of rc4} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M14 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=p256 lab=x}
C {lab_pin.sym} 1180 1800 0 0 {name=p257 lab=rc4_b}
C {lab_pin.sym} 1220 1770 0 0 {name=p258 lab=d4}
C {lab_pin.sym} 1220 1800 0 0 {name=p259 lab=vdd}
T {drain switch, width follows the leg for an equal drop} 1240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=p268 lab=ramp}
C {lab_pin.sym} -20 2100 0 0 {name=p269 lab=ramp_rst}
C {lab_pin.sym} 20 2130 0 0 {name=p270 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=p271 lab=vss}
T {empties 6 pF in a few ns} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 2100 0 0 {name=D1 model=diode_pw2nd_05v5 area=150 perim=49 spiceprefix=X}
C {lab_pin.sym} 1200 2130 0 0 {name=p276 lab=vss}
C {lab_pin.sym} 1200 2070 0 0 {name=p277 lab=ramp}
T {n+ junction falls with the ramp, cancels the rising p+ and gate load} 1240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=C1 W=27.4 L=27.4 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=p272 lab=ramp}
C {lab_pin.sym} 400 2130 0 0 {name=p273 lab=vss}
T {four of 1.5 pF} 440 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2100 0 0 {name=Cw1 value=10f m=1}
C {lab_pin.sym} 800 2070 0 0 {name=p274 lab=ramp}
C {lab_pin.sym} 800 2130 0 0 {name=p275 lab=vss}
T {ramp wire to the sampler, estimate} 840 2140 0 0 0.2 0.2 {}
