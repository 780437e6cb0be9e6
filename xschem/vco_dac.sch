v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_dac: filtered fixed-share band DAC, V-to-I on vctrl and its own DAC copy} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=b0}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=b1}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=b2}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=b3}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=b4}
C {devices/ipin.sym} 0 200 0 0 {name=p5 lab=vctrl}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} 0 280 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} 0 320 0 0 {name=p8 lab=filt_byp}
C {devices/opin.sym} 0 360 0 0 {name=p9 lab=itail}
C {devices/iopin.sym} 0 400 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 0 440 0 0 {name=p11 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MB L=0.65 W=13.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 420 290 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vdd}
T {fixed-share diode, 38 uA from the bias; every device on gf has L = 0.65 um, as here} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 480 0 0 {name=RF L=1000 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 400 510 0 0 {name=l12 lab=gf}
C {devices/lab_pin.sym} 400 450 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 380 480 0 1 {name=l14 lab=vss}
T {0.93 Mohm in high_po, whose noise is modelled; 5 kHz with CF and the gates on gf, 32 pF} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=SF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 380 640 0 1 {name=l16 lab=filt_byp}
C {devices/lab_pin.sym} 420 670 0 0 {name=l17 lab=gf}
C {devices/lab_pin.sym} 420 640 0 0 {name=l18 lab=vss}
T {shorts RF while filt_byp is high; 1.2 V of gate drive at 1.71 V} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=Q1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 380 960 0 1 {name=l24 lab=pdb}
C {devices/lab_pin.sym} 420 930 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 960 0 0 {name=l26 lab=vdd}
T {power-down clamp} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1280 0 0 {name=F0 L=0.65 W=20.7 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l31 lab=d0}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l32 lab=gf}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l34 lab=vdd}
T {offset weight w0 = 10, fixed share; a small gate keeps the drain's charge off gf, 6% over MB's W/L for its lower Vsd} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=V0 L=0.45 W=6.1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l35 lab=d0}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l36 lab=gv}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l38 lab=vdd}
T {offset weight, V-to-I share; W = 6.1 um holds its slope with 0.4 V across it (ss, 1.71 V, low resistors), L = 0.45 um keeps the V-to-I pole above 70 MHz} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=S0 L=0.15 W=7 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l39 lab=itail}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l40 lab=pd}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l41 lab=d0}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l42 lab=vdd}
T {matches the band switches, off in power-down} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=F1 L=0.65 W=20.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l43 lab=d1}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l44 lab=gf}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l46 lab=vdd}
T {band weight 1, fixed share, 55 uA at tt} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=V1 L=0.45 W=6.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l47 lab=d1}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l48 lab=gv}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l50 lab=vdd}
T {band weight 1, V-to-I share} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=S1 L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l51 lab=itail}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l52 lab=bb0}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l54 lab=vdd}
T {band switch, shared by both shares} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=F2 L=0.65 W=20.7 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l55 lab=d2}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l56 lab=gf}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l58 lab=vdd}
T {band weight 2, fixed share} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=V2 L=0.45 W=6.1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l59 lab=d2}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l60 lab=gv}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l62 lab=vdd}
T {band weight 2, V-to-I share} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=S2 L=0.15 W=7 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l63 lab=itail}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l64 lab=bb1}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l65 lab=d2}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l66 lab=vdd}
T {band switch} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=F3 L=0.65 W=20.7 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l67 lab=d3}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l68 lab=gf}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l70 lab=vdd}
T {band weight 4, fixed share} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=V3 L=0.45 W=6.1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l71 lab=d3}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l72 lab=gv}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l74 lab=vdd}
T {band weight 4, V-to-I share} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=S3 L=0.15 W=7 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l75 lab=itail}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l76 lab=bb2}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l77 lab=d3}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l78 lab=vdd}
T {band switch} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1280 0 0 {name=F4 L=0.65 W=20.7 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l79 lab=d4}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l80 lab=gf}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l82 lab=vdd}
T {band weight 8, fixed share} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1440 0 0 {name=V4 L=0.45 W=6.1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l83 lab=d4}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l84 lab=gv}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l86 lab=vdd}
T {band weight 8, V-to-I share} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=S4 L=0.15 W=7 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l87 lab=itail}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l88 lab=bb3}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l89 lab=d4}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l90 lab=vdd}
T {band switch} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1760 0 0 {name=F5 L=0.65 W=20.7 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l91 lab=d5}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l92 lab=gf}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l94 lab=vdd}
T {band weight 16, fixed share} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=V5 L=0.45 W=6.1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l95 lab=d5}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l96 lab=gv}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l98 lab=vdd}
T {band weight 16, V-to-I share} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=S5 L=0.15 W=7 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l99 lab=itail}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l100 lab=bb4}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l101 lab=d5}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l102 lab=vdd}
T {band switch} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=N0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l103 lab=bb0}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l104 lab=b0}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l106 lab=vss}
T {band bit inverter} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=P0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l107 lab=bb0}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l108 lab=b0}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l110 lab=vdd}
T {band bit inverter} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l111 lab=bb1}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l112 lab=b1}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l114 lab=vss}
T {band bit inverter} 1910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=P1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l115 lab=bb1}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l116 lab=b1}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l118 lab=vdd}
T {band bit inverter} 1910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l119 lab=bb2}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l120 lab=b2}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l122 lab=vss}
T {band bit inverter} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=P2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l123 lab=bb2}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l124 lab=b2}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l126 lab=vdd}
T {band bit inverter} 1910 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=N3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l127 lab=bb3}
C {devices/lab_pin.sym} 1780 1280 0 1 {name=l128 lab=b3}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l130 lab=vss}
T {band bit inverter} 1910 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=P3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l131 lab=bb3}
C {devices/lab_pin.sym} 1780 1440 0 1 {name=l132 lab=b3}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l134 lab=vdd}
T {band bit inverter} 1910 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=N4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l135 lab=bb4}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l136 lab=b4}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l138 lab=vss}
T {band bit inverter} 1910 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=P4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l139 lab=bb4}
C {devices/lab_pin.sym} 1780 1760 0 1 {name=l140 lab=b4}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l142 lab=vdd}
T {band bit inverter} 1910 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=MVA L=1 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l143 lab=na}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l144 lab=vctrl}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l145 lab=sa}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l146 lab=vss}
T {upper half input: a degenerated pair against vrh, gate only on vctrl} 2610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 160 0 0 {name=MVB L=1 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l148 lab=vrh}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l149 lab=sb}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l150 lab=vss}
T {upper half, reference side} 2610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 320 0 0 {name=RN L=4.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l151 lab=sb}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l152 lab=sa}
C {devices/lab_pin.sym} 2480 320 0 1 {name=l153 lab=vss}
T {4.8 kohm degeneration, below RP: the tail current is larger where the upper half works, so its slope must be too} 2610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MT1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l154 lab=sa}
C {devices/lab_pin.sym} 2480 480 0 1 {name=l155 lab=nb}
C {devices/lab_pin.sym} 2520 510 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l157 lab=vss}
T {9 uA standing in MVA, keeps the upper half fast where it starts} 2610 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 640 0 0 {name=MT2 L=4 W=8 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l158 lab=sb}
C {devices/lab_pin.sym} 2480 640 0 1 {name=l159 lab=nb}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l161 lab=vss}
T {83 uA, the upper half's full scale beyond 1.5 V} 2610 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MNB L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l162 lab=nb}
C {devices/lab_pin.sym} 2480 800 0 1 {name=l163 lab=nb}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l165 lab=vss}
T {tail diode, 20 uA: twice the current halves its noise share} 2610 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 960 0 0 {name=MPB L=0.65 W=6.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 990 0 0 {name=l166 lab=nb}
C {devices/lab_pin.sym} 2480 960 0 1 {name=l167 lab=gf}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 2520 960 0 0 {name=l169 lab=vdd}
T {20 uA from the filtered gate} 2610 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1120 0 0 {name=CF L=10 W=50 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1150 0 0 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 2480 1120 0 1 {name=l305 lab=gf}
C {devices/lab_pin.sym} 2520 1090 0 0 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 2520 1120 0 0 {name=l307 lab=vdd}
T {RF's capacitor, 28 pF of gate to vdd with every other terminal on vdd, so no drain moves gf} 2610 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1440 0 0 {name=MVC L=1 W=80 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2480 1440 0 1 {name=l178 lab=vctrl}
C {devices/lab_pin.sym} 2520 1410 0 0 {name=l179 lab=sc}
C {devices/lab_pin.sym} 2520 1440 0 0 {name=l180 lab=sc}
T {lower half input, own well at its source; wide for the tail's headroom} 2610 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1600 0 0 {name=MVD L=1 W=80 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1630 0 0 {name=l181 lab=nd}
C {devices/lab_pin.sym} 2480 1600 0 1 {name=l182 lab=vrl}
C {devices/lab_pin.sym} 2520 1570 0 0 {name=l183 lab=sd}
C {devices/lab_pin.sym} 2520 1600 0 0 {name=l184 lab=sd}
T {lower half, reference side; its drain current rises with vctrl} 2610 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 1760 0 0 {name=RP L=5.2 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1790 0 0 {name=l185 lab=sc}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l186 lab=sd}
C {devices/lab_pin.sym} 2480 1760 0 1 {name=l187 lab=vss}
T {5.5 kohm degeneration} 2610 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MT4 L=0.65 W=27.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l188 lab=sd}
C {devices/lab_pin.sym} 3180 0 0 1 {name=l189 lab=gf}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l191 lab=vdd}
T {74 uA lower-half tail from the filtered gate; sets the V-to-I floor} 3310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 160 0 0 {name=MPA L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 190 0 0 {name=l192 lab=na}
C {devices/lab_pin.sym} 3180 160 0 1 {name=l193 lab=na}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 3220 160 0 0 {name=l195 lab=vdd}
T {upper-half diode, lvt: MVA keeps 0.3 V at 1.35 V and 1.71 V} 3310 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 320 0 0 {name=MPM L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 350 0 0 {name=l196 lab=nd}
C {devices/lab_pin.sym} 3180 320 0 1 {name=l197 lab=na}
C {devices/lab_pin.sym} 3220 290 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l199 lab=vdd}
T {adds the upper half into nd} 3310 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 480 0 0 {name=MND L=1 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 450 0 0 {name=l200 lab=nd}
C {devices/lab_pin.sym} 3180 480 0 1 {name=l201 lab=nd}
C {devices/lab_pin.sym} 3220 510 0 0 {name=l202 lab=sdd}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l203 lab=vss}
T {sum diode; L = 1 um keeps nd above 150 MHz} 3310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 640 0 0 {name=RDD L=1 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 3200 670 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 3200 610 0 0 {name=l205 lab=sdd}
C {devices/lab_pin.sym} 3180 640 0 1 {name=l206 lab=vss}
T {1.5 kohm degeneration, halves the sum mirror's flicker} 3310 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=MNM L=1 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l207 lab=gv}
C {devices/lab_pin.sym} 3180 800 0 1 {name=l208 lab=nd}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l209 lab=sdm}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l210 lab=vss}
T {sum mirror into the copy diode} 3310 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 960 0 0 {name=RDM L=1 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 3200 990 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 3200 930 0 0 {name=l212 lab=sdm}
C {devices/lab_pin.sym} 3180 960 0 1 {name=l213 lab=vss}
T {matches RDD} 3310 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1120 0 0 {name=MDO L=0.45 W=24.4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1150 0 0 {name=l214 lab=gv}
C {devices/lab_pin.sym} 3180 1120 0 1 {name=l215 lab=gv}
C {devices/lab_pin.sym} 3220 1090 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 3220 1120 0 0 {name=l217 lab=vdd}
T {copy diode, four V-to-I units against 41 in the copy} 3310 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1280 0 0 {name=MP0 L=0.65 W=13.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1310 0 0 {name=l218 lab=vrh}
C {devices/lab_pin.sym} 3180 1280 0 1 {name=l219 lab=gf}
C {devices/lab_pin.sym} 3220 1250 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 3220 1280 0 0 {name=l221 lab=vdd}
T {40 uA into the reference string from the filtered gate; low R settles it in 1 us} 3310 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 1440 0 0 {name=RA L=12 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1470 0 0 {name=l222 lab=vrl}
C {devices/lab_pin.sym} 3200 1410 0 0 {name=l223 lab=vrh}
C {devices/lab_pin.sym} 3180 1440 0 1 {name=l224 lab=vss}
T {vrh - vrl, starts the upper half as the lower one levels off; both scale with the reference, as the halves' spans do} 3310 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 1600 0 0 {name=RB L=15 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 3200 1630 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 3200 1570 0 0 {name=l226 lab=vrl}
C {devices/lab_pin.sym} 3180 1600 0 1 {name=l227 lab=vss}
T {vrl, about 0.6 V; ground-referred, so no supply term} 3310 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1760 0 0 {name=C0 L=20 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 1730 0 0 {name=l228 lab=vss}
C {devices/lab_pin.sym} 3180 1760 0 1 {name=l229 lab=vrl}
C {devices/lab_pin.sym} 3220 1790 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 3220 1760 0 0 {name=l231 lab=vss}
T {7 pF, filters the string's noise} 3310 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 0 0 0 {name=C1 L=20 W=40 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l232 lab=vss}
C {devices/lab_pin.sym} 3880 0 0 1 {name=l233 lab=vrh}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l235 lab=vss}
T {7 pF, filters the string's noise} 4010 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 160 0 0 {name=Q3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 130 0 0 {name=l236 lab=nb}
C {devices/lab_pin.sym} 3880 160 0 1 {name=l237 lab=pd}
C {devices/lab_pin.sym} 3920 190 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 3920 160 0 0 {name=l239 lab=vss}
T {power-down clamp} 4010 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 320 0 0 {name=Q4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 350 0 0 {name=l240 lab=gv}
C {devices/lab_pin.sym} 3880 320 0 1 {name=l241 lab=pdb}
C {devices/lab_pin.sym} 3920 290 0 0 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 3920 320 0 0 {name=l243 lab=vdd}
T {power-down clamp} 4010 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 480 0 0 {name=Q5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 510 0 0 {name=l244 lab=na}
C {devices/lab_pin.sym} 3880 480 0 1 {name=l245 lab=pdb}
C {devices/lab_pin.sym} 3920 450 0 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 3920 480 0 0 {name=l247 lab=vdd}
T {power-down clamp} 4010 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 640 0 0 {name=MTA L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 610 0 0 {name=l300 lab=na}
C {devices/lab_pin.sym} 3880 640 0 1 {name=l301 lab=nb}
C {devices/lab_pin.sym} 3920 670 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 3920 640 0 0 {name=l303 lab=vss}
T {5 uA standing in MPA, keeps na fast where MVA turns on} 4010 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 800 0 0 {name=CW1 value=6f m=1}
C {devices/lab_pin.sym} 3900 770 0 0 {name=l252 lab=pdb}
C {devices/lab_pin.sym} 3900 830 0 0 {name=l253 lab=vss}
T {wire, 35 um half-perimeter} 4010 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 960 0 0 {name=CW2 value=10f m=1}
C {devices/lab_pin.sym} 3900 930 0 0 {name=l254 lab=gf}
C {devices/lab_pin.sym} 3900 990 0 0 {name=l255 lab=vss}
T {wire along the unit row, 60 um} 4010 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1120 0 0 {name=CW3 value=10f m=1}
C {devices/lab_pin.sym} 3900 1090 0 0 {name=l256 lab=gv}
C {devices/lab_pin.sym} 3900 1150 0 0 {name=l257 lab=vss}
T {wire along the unit row, 60 um} 4010 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1280 0 0 {name=CW4 value=6f m=1}
C {devices/lab_pin.sym} 3900 1250 0 0 {name=l258 lab=ibias}
C {devices/lab_pin.sym} 3900 1310 0 0 {name=l259 lab=vss}
T {wire} 4010 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1440 0 0 {name=CW5 value=4f m=1}
C {devices/lab_pin.sym} 3900 1410 0 0 {name=l260 lab=sa}
C {devices/lab_pin.sym} 3900 1470 0 0 {name=l261 lab=vss}
T {wire} 4010 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1600 0 0 {name=CW6 value=4f m=1}
C {devices/lab_pin.sym} 3900 1570 0 0 {name=l262 lab=sb}
C {devices/lab_pin.sym} 3900 1630 0 0 {name=l263 lab=vss}
T {wire} 4010 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1760 0 0 {name=CW7 value=4f m=1}
C {devices/lab_pin.sym} 3900 1730 0 0 {name=l264 lab=sc}
C {devices/lab_pin.sym} 3900 1790 0 0 {name=l265 lab=vss}
T {wire} 4010 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 0 0 0 {name=CW8 value=4f m=1}
C {devices/lab_pin.sym} 4600 -30 0 0 {name=l266 lab=sd}
C {devices/lab_pin.sym} 4600 30 0 0 {name=l267 lab=vss}
T {wire} 4710 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 160 0 0 {name=CW9 value=6f m=1}
C {devices/lab_pin.sym} 4600 130 0 0 {name=l268 lab=na}
C {devices/lab_pin.sym} 4600 190 0 0 {name=l269 lab=vss}
T {wire} 4710 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 320 0 0 {name=CW10 value=6f m=1}
C {devices/lab_pin.sym} 4600 290 0 0 {name=l270 lab=nd}
C {devices/lab_pin.sym} 4600 350 0 0 {name=l271 lab=vss}
T {wire} 4710 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 480 0 0 {name=CW11 value=6f m=1}
C {devices/lab_pin.sym} 4600 450 0 0 {name=l272 lab=nb}
C {devices/lab_pin.sym} 4600 510 0 0 {name=l273 lab=vss}
T {wire} 4710 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 640 0 0 {name=CW12 value=6f m=1}
C {devices/lab_pin.sym} 4600 610 0 0 {name=l274 lab=vrh}
C {devices/lab_pin.sym} 4600 670 0 0 {name=l275 lab=vss}
T {wire} 4710 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 800 0 0 {name=CW13 value=6f m=1}
C {devices/lab_pin.sym} 4600 770 0 0 {name=l276 lab=vrl}
C {devices/lab_pin.sym} 4600 830 0 0 {name=l277 lab=vss}
T {wire} 4710 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 960 0 0 {name=CW14 value=6f m=1}
C {devices/lab_pin.sym} 4600 930 0 0 {name=l278 lab=d0}
C {devices/lab_pin.sym} 4600 990 0 0 {name=l279 lab=vss}
T {wire} 4710 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 1120 0 0 {name=CW15 value=6f m=1}
C {devices/lab_pin.sym} 4600 1090 0 0 {name=l280 lab=d1}
C {devices/lab_pin.sym} 4600 1150 0 0 {name=l281 lab=vss}
T {wire} 4710 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 1280 0 0 {name=CW16 value=6f m=1}
C {devices/lab_pin.sym} 4600 1250 0 0 {name=l282 lab=d2}
C {devices/lab_pin.sym} 4600 1310 0 0 {name=l283 lab=vss}
T {wire} 4710 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 1440 0 0 {name=CW17 value=6f m=1}
C {devices/lab_pin.sym} 4600 1410 0 0 {name=l284 lab=d3}
C {devices/lab_pin.sym} 4600 1470 0 0 {name=l285 lab=vss}
T {wire} 4710 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 1600 0 0 {name=CW18 value=6f m=1}
C {devices/lab_pin.sym} 4600 1570 0 0 {name=l286 lab=d4}
C {devices/lab_pin.sym} 4600 1630 0 0 {name=l287 lab=vss}
T {wire} 4710 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 1760 0 0 {name=CW19 value=6f m=1}
C {devices/lab_pin.sym} 4600 1730 0 0 {name=l288 lab=d5}
C {devices/lab_pin.sym} 4600 1790 0 0 {name=l289 lab=vss}
T {wire} 4710 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 0 0 0 {name=CW20 value=6f m=1}
C {devices/lab_pin.sym} 5300 -30 0 0 {name=l290 lab=bb0}
C {devices/lab_pin.sym} 5300 30 0 0 {name=l291 lab=vss}
T {wire} 5410 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 160 0 0 {name=CW21 value=6f m=1}
C {devices/lab_pin.sym} 5300 130 0 0 {name=l292 lab=bb1}
C {devices/lab_pin.sym} 5300 190 0 0 {name=l293 lab=vss}
T {wire} 5410 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 320 0 0 {name=CW22 value=6f m=1}
C {devices/lab_pin.sym} 5300 290 0 0 {name=l294 lab=bb2}
C {devices/lab_pin.sym} 5300 350 0 0 {name=l295 lab=vss}
T {wire} 5410 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 480 0 0 {name=CW23 value=6f m=1}
C {devices/lab_pin.sym} 5300 450 0 0 {name=l296 lab=bb3}
C {devices/lab_pin.sym} 5300 510 0 0 {name=l297 lab=vss}
T {wire} 5410 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 640 0 0 {name=CW24 value=6f m=1}
C {devices/lab_pin.sym} 5300 610 0 0 {name=l298 lab=bb4}
C {devices/lab_pin.sym} 5300 670 0 0 {name=l299 lab=vss}
T {wire} 5410 620 0 0 0.2 0.2 {}
