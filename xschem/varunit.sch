v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varunit: one bank unit: a switched PMOS varactor on each ring node} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=p1}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=n1}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=p2}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=n2}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=p3}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=n3}
C {devices/ipin.sym} 0 240 0 0 {name=p6 lab=ctl}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l0 lab=ctlb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=ctl}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vss}
T {control inverter} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l4 lab=ctlb}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=ctl}
C {devices/lab_pin.sym} 420 130 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vdd}
T {control inverter} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l8 lab=sd}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=ctlb}
C {devices/lab_pin.sym} 420 350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vss}
T {diffusion driver, holds sd against the six nodes} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l12 lab=sd}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=ctlb}
C {devices/lab_pin.sym} 420 450 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vdd}
T {diffusion driver} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=C1 L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l16 lab=sd}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=p1}
C {devices/lab_pin.sym} 420 610 0 0 {name=l18 lab=sd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vdd}
T {inverted channel with sd high, depleted with sd low} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=C2 L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l20 lab=sd}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l22 lab=sd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vdd}
T {long L sets a 1.2% step} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 960 0 0 {name=C3 L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l24 lab=sd}
C {devices/lab_pin.sym} 380 960 0 1 {name=l25 lab=p2}
C {devices/lab_pin.sym} 420 930 0 0 {name=l26 lab=sd}
C {devices/lab_pin.sym} 420 960 0 0 {name=l27 lab=vdd}
T {varactor} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1120 0 0 {name=C4 L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l28 lab=sd}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l29 lab=n2}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l30 lab=sd}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l31 lab=vdd}
T {varactor} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1280 0 0 {name=C5 L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l32 lab=sd}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l33 lab=p3}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l34 lab=sd}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l35 lab=vdd}
T {varactor} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1440 0 0 {name=C6 L=1.2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l36 lab=sd}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l37 lab=n3}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l38 lab=sd}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l39 lab=vdd}
T {varactor} 510 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1600 0 0 {name=CW1 value=1.5f m=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l40 lab=ctlb}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l41 lab=vss}
T {wire, 4 um} 510 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1760 0 0 {name=CW2 value=2f m=1}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l42 lab=sd}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l43 lab=vss}
T {wire, 7 um along the six gates} 510 1740 0 0 0.2 0.2 {}
