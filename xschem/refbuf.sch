v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf: reference input buffer, Schmitt trigger} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=ref_in}
C {devices/opin.sym} 0 40 0 0 {name=p1 lab=ref_clk}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l0 lab=a}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=ref_in}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vdd}
T {pull-up stack} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l4 lab=s}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=ref_in}
C {devices/lab_pin.sym} 420 130 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vdd}
T {pull-up stack} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l8 lab=s}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=ref_in}
C {devices/lab_pin.sym} 420 350 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vss}
T {pull-down stack} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l12 lab=b}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=ref_in}
C {devices/lab_pin.sym} 420 510 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vss}
T {pull-down stack} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l16 lab=b}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=s}
C {devices/lab_pin.sym} 420 670 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vss}
T {feedback, sets the upper threshold} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l20 lab=a}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=s}
C {devices/lab_pin.sym} 420 770 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vdd}
T {feedback, sets the lower threshold} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l24 lab=ref_clk}
C {devices/lab_pin.sym} 380 960 0 1 {name=l25 lab=s}
C {devices/lab_pin.sym} 420 990 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l27 lab=vss}
T {pfd, logic clock root and route, 30 fF} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=M8 L=0.15 W=3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l28 lab=ref_clk}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l29 lab=s}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l31 lab=vdd}
T {twice the nmos} 510 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1280 0 0 {name=CW1 value=2.6f m=1}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l32 lab=a}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l33 lab=vss}
T {11 um route} 510 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1440 0 0 {name=CW2 value=2.6f m=1}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l35 lab=vss}
T {11 um route} 510 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1600 0 0 {name=CW3 value=2.6f m=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l36 lab=s}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l37 lab=vss}
T {11 um route} 510 1580 0 0 0.2 0.2 {}
