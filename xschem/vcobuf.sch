v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcobuf: ring to CMOS clock buffer, AC-coupled self-biased input} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=p3}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=n3}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 0 120 0 0 {name=p3 lab=ck}
C {devices/opin.sym} 0 160 0 0 {name=p4 lab=ckb}
C {devices/opin.sym} 0 200 0 0 {name=p5 lab=ckd}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l0 lab=pdb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=pd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vss}
T {power-down inverter} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l4 lab=pdb}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=pd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vdd}
T {power-down inverter} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=FP L=0.15 W=9 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l8 lab=footp}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=pdb}
C {devices/lab_pin.sym} 420 350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vss}
T {foot of the p side, scaled with the input stage, off in power-down} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=FN L=0.15 W=9 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l12 lab=footn}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=pdb}
C {devices/lab_pin.sym} 420 510 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vss}
T {foot of the n side, separate so power-down leaves no path across} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=HP L=0.15 W=18 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l16 lab=headp}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=pd}
C {devices/lab_pin.sym} 420 610 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vdd}
T {head of the p side, matches the foot so both edges see a series device} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=HN L=0.15 W=18 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l20 lab=headn}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=pd}
C {devices/lab_pin.sym} 420 770 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vdd}
T {head of the n side} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 960 0 0 {name=CP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 930 0 0 {name=l24 lab=p3}
C {devices/lab_pin.sym} 400 990 0 0 {name=l25 lab=xp}
T {100 fF coupling, keeps the swing at xp against the wider input stage} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1120 0 0 {name=CN W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l27 lab=xn}
T {100 fF coupling} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1280 0 0 {name=RP L=14 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l28 lab=yp}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l29 lab=xp}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l30 lab=vss}
T {15 kohm bias at the trip point, settles the coupling in about 1 ns after start-up} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1440 0 0 {name=RN L=14 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l31 lab=yn}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l32 lab=xn}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l33 lab=vss}
T {15 kohm bias, equal on both sides} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=N1P L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l34 lab=yp}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l35 lab=xp}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l36 lab=footp}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l37 lab=vss}
T {input stage, 3 um so vcobuf's mismatch stays under 0.6 deg of spacing} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=P1P L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l38 lab=yp}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l39 lab=xp}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l40 lab=headp}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l41 lab=vdd}
T {input stage} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=N1N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l42 lab=yn}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l43 lab=xn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l44 lab=footn}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l45 lab=vss}
T {input stage} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=P1N L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l46 lab=yn}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l47 lab=xn}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l48 lab=headn}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l49 lab=vdd}
T {input stage} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=NLP L=0.15 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l50 lab=yn}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l51 lab=yp}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l52 lab=footn}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l53 lab=vss}
T {latch at 0.8 of the input stage, both sides switch at the differential crossing} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=PLP L=0.15 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l54 lab=yn}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l55 lab=yp}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l56 lab=headn}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l57 lab=vdd}
T {input latch} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=NLN L=0.15 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l58 lab=yp}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l59 lab=yn}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l60 lab=footp}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l61 lab=vss}
T {input latch} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=PLN L=0.15 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l62 lab=yp}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l63 lab=yn}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l64 lab=headp}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l65 lab=vdd}
T {input latch} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=UP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l66 lab=yp}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l67 lab=pdb}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l69 lab=vdd}
T {power-down pull-up} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1120 0 0 {name=UN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l70 lab=yn}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l71 lab=pd}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l73 lab=vss}
T {power-down pull-down, opposite to yp so the latches rest without a fight} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1280 0 0 {name=N2P L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l74 lab=zp}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l75 lab=yp}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l77 lab=vss}
T {second stage, 3 um so its mismatch counts little after the input stage's gain} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1440 0 0 {name=P2P L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l78 lab=zp}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l79 lab=yp}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l81 lab=vdd}
T {second stage} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=N2N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l82 lab=zn}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l83 lab=yn}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l85 lab=vss}
T {second stage} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1760 0 0 {name=P2N L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l86 lab=zn}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l87 lab=yn}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l89 lab=vdd}
T {second stage} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=N3P L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l90 lab=wp}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l91 lab=zp}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l93 lab=vss}
T {third stage, an even count after the input stage cancels most of the corner skew} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=P3P L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l94 lab=wp}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l95 lab=zp}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l97 lab=vdd}
T {third stage} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=N3N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l98 lab=wn}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l99 lab=zn}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l101 lab=vss}
T {third stage} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=P3N L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l102 lab=wn}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l103 lab=zn}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l105 lab=vdd}
T {third stage} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=N4P L=0.15 W=4.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l106 lab=ck}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l107 lab=wp}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l109 lab=vss}
T {ck driver, 45 fF of quadrature divider and route} 1910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=P4P L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l110 lab=ck}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l111 lab=wp}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l113 lab=vdd}
T {ck driver} 1910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=N4N L=0.15 W=4.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l114 lab=ckb}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l115 lab=wn}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l117 lab=vss}
T {ckb driver, width centres the ck to ckb skew over corners} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=P4N L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l118 lab=ckb}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l119 lab=wn}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l121 lab=vdd}
T {ckb driver} 1910 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=N5P L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l122 lab=ckd}
C {devices/lab_pin.sym} 1780 1280 0 1 {name=l123 lab=wp}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l125 lab=vss}
T {divider tap, 20 fF of divider and route} 1910 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=P5P L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l126 lab=ckd}
C {devices/lab_pin.sym} 1780 1440 0 1 {name=l127 lab=wp}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l129 lab=vdd}
T {divider tap} 1910 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=N5N L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l130 lab=ckdd}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l131 lab=wn}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l133 lab=vss}
T {dummy tap, balances the ckd load on wp} 1910 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=P5N L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l134 lab=ckdd}
C {devices/lab_pin.sym} 1780 1760 0 1 {name=l135 lab=wn}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l137 lab=vdd}
T {dummy tap} 1910 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=DN L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l139 lab=ckdd}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l141 lab=vss}
T {dummy gate load, about the divider input} 2610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 160 0 0 {name=DP L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l143 lab=ckdd}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l145 lab=vdd}
T {dummy gate load} 2610 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 320 0 0 {name=CW1 value=4f m=1}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l146 lab=pdb}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l147 lab=vss}
T {wire, 20 um half-perimeter} 2610 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 480 0 0 {name=CW2 value=3f m=1}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l148 lab=footp}
C {devices/lab_pin.sym} 2500 510 0 0 {name=l149 lab=vss}
T {wire} 2610 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 640 0 0 {name=CW10 value=3f m=1}
C {devices/lab_pin.sym} 2500 610 0 0 {name=l150 lab=headp}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l151 lab=vss}
T {wire} 2610 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 800 0 0 {name=CW11 value=3f m=1}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l152 lab=footn}
C {devices/lab_pin.sym} 2500 830 0 0 {name=l153 lab=vss}
T {wire} 2610 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 960 0 0 {name=CW12 value=3f m=1}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l154 lab=headn}
C {devices/lab_pin.sym} 2500 990 0 0 {name=l155 lab=vss}
T {wire} 2610 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1120 0 0 {name=CW3 value=4f m=1}
C {devices/lab_pin.sym} 2500 1090 0 0 {name=l156 lab=xp}
C {devices/lab_pin.sym} 2500 1150 0 0 {name=l157 lab=vss}
T {wire} 2610 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1280 0 0 {name=CW4 value=4f m=1}
C {devices/lab_pin.sym} 2500 1250 0 0 {name=l158 lab=xn}
C {devices/lab_pin.sym} 2500 1310 0 0 {name=l159 lab=vss}
T {wire} 2610 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1440 0 0 {name=CW5 value=4f m=1}
C {devices/lab_pin.sym} 2500 1410 0 0 {name=l160 lab=yp}
C {devices/lab_pin.sym} 2500 1470 0 0 {name=l161 lab=vss}
T {wire} 2610 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1600 0 0 {name=CW6 value=4f m=1}
C {devices/lab_pin.sym} 2500 1570 0 0 {name=l162 lab=yn}
C {devices/lab_pin.sym} 2500 1630 0 0 {name=l163 lab=vss}
T {wire} 2610 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1760 0 0 {name=CW7 value=4f m=1}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l164 lab=zp}
C {devices/lab_pin.sym} 2500 1790 0 0 {name=l165 lab=vss}
T {wire} 2610 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 0 0 0 {name=CW8 value=4f m=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l166 lab=zn}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l167 lab=vss}
T {wire} 3310 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 160 0 0 {name=CW13 value=4f m=1}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l168 lab=wp}
C {devices/lab_pin.sym} 3200 190 0 0 {name=l169 lab=vss}
T {wire} 3310 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 320 0 0 {name=CW14 value=4f m=1}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l170 lab=wn}
C {devices/lab_pin.sym} 3200 350 0 0 {name=l171 lab=vss}
T {wire} 3310 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 480 0 0 {name=NZP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 450 0 0 {name=l172 lab=zn}
C {devices/lab_pin.sym} 3180 480 0 1 {name=l173 lab=zp}
C {devices/lab_pin.sym} 3220 510 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l175 lab=vss}
T {second latch, a third of the stage} 3310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 640 0 0 {name=PZP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 670 0 0 {name=l176 lab=zn}
C {devices/lab_pin.sym} 3180 640 0 1 {name=l177 lab=zp}
C {devices/lab_pin.sym} 3220 610 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 3220 640 0 0 {name=l179 lab=vdd}
T {second latch} 3310 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=NZN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l180 lab=zp}
C {devices/lab_pin.sym} 3180 800 0 1 {name=l181 lab=zn}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l183 lab=vss}
T {second latch} 3310 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 960 0 0 {name=PZN L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 990 0 0 {name=l184 lab=zp}
C {devices/lab_pin.sym} 3180 960 0 1 {name=l185 lab=zn}
C {devices/lab_pin.sym} 3220 930 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 3220 960 0 0 {name=l187 lab=vdd}
T {second latch} 3310 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1120 0 0 {name=NOP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1090 0 0 {name=l188 lab=ckb}
C {devices/lab_pin.sym} 3180 1120 0 1 {name=l189 lab=ck}
C {devices/lab_pin.sym} 3220 1150 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 3220 1120 0 0 {name=l191 lab=vss}
T {output latch, a quarter of the driver, aligns ck and ckb} 3310 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1280 0 0 {name=POP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1310 0 0 {name=l192 lab=ckb}
C {devices/lab_pin.sym} 3180 1280 0 1 {name=l193 lab=ck}
C {devices/lab_pin.sym} 3220 1250 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 3220 1280 0 0 {name=l195 lab=vdd}
T {output latch} 3310 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1440 0 0 {name=NON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1410 0 0 {name=l196 lab=ck}
C {devices/lab_pin.sym} 3180 1440 0 1 {name=l197 lab=ckb}
C {devices/lab_pin.sym} 3220 1470 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 3220 1440 0 0 {name=l199 lab=vss}
T {output latch} 3310 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1600 0 0 {name=PON L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l200 lab=ck}
C {devices/lab_pin.sym} 3180 1600 0 1 {name=l201 lab=ckb}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 3220 1600 0 0 {name=l203 lab=vdd}
T {output latch} 3310 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1760 0 0 {name=CW9 value=11.5f m=1}
C {devices/lab_pin.sym} 3200 1730 0 0 {name=l204 lab=ckdd}
C {devices/lab_pin.sym} 3200 1790 0 0 {name=l205 lab=vss}
T {wire, plus the 10 fF ckd route that the dummy stands for} 3310 1740 0 0 0.2 0.2 {}
