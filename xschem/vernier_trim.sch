v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vss}
C {ipin.sym} -200 40 0 0 {name=p1 lab=p}
C {ipin.sym} -200 80 0 0 {name=p2 lab=sc0}
C {ipin.sym} -200 120 0 0 {name=p3 lab=sc1}
C {ipin.sym} -200 160 0 0 {name=p4 lab=sc2}
C {ipin.sym} -200 200 0 0 {name=p5 lab=sc3}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.57 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=sc0}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=p}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=sc0}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {bit 0, 1 unit, channel forms only with sc0 low; unit width sets the code range over ss_cold to ff_hot} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=M2 L=0.15 W=0.57 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l5 lab=sc1}
C {lab_pin.sym} 400 100 0 0 {name=l6 lab=p}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=sc1}
C {lab_pin.sym} 440 100 0 0 {name=l8 lab=vss}
T {bit 1, 2 units, channel forms only with sc1 low} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=M3 L=0.15 W=0.57 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 70 0 0 {name=l9 lab=sc2}
C {lab_pin.sym} 720 100 0 0 {name=l10 lab=p}
C {lab_pin.sym} 760 130 0 0 {name=l11 lab=sc2}
C {lab_pin.sym} 760 100 0 0 {name=l12 lab=vss}
T {bit 2, 4 units, channel forms only with sc2 low} 780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=M4 L=0.15 W=0.57 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 70 0 0 {name=l13 lab=sc3}
C {lab_pin.sym} 1040 100 0 0 {name=l14 lab=p}
C {lab_pin.sym} 1080 130 0 0 {name=l15 lab=sc3}
C {lab_pin.sym} 1080 100 0 0 {name=l16 lab=vss}
T {bit 3, 8 units, channel forms only with sc3 low} 1100 140 0 0 0.2 0.2 {}
