v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_dac: band DAC with offset weight and V-to-I on vctrl} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=b0}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=b1}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=b2}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=b3}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=b4}
C {devices/ipin.sym} 0 200 0 0 {name=p5 lab=vctrl}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} 0 280 0 0 {name=p7 lab=pd}
C {devices/opin.sym} 0 320 0 0 {name=p8 lab=itail}
C {devices/iopin.sym} 0 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 400 0 0 {name=p10 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MB L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 420 290 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vdd}
T {takes the 20 uA reference from the bias} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MF L=1 W=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l12 lab=gk}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 420 450 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vdd}
T {fixed share, 100 uA} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 640 0 0 {name=MVN L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l16 lab=nd}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} 420 670 0 0 {name=l18 lab=sn}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vss}
T {V-to-I, carries the upper half of vctrl} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 800 0 0 {name=RN L=49.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 400 830 0 0 {name=l20 lab=sn}
C {devices/lab_pin.sym} 400 770 0 0 {name=l21 lab=snx}
C {devices/lab_pin.sym} 380 800 0 1 {name=l22 lab=vss}
T {47 kohm degeneration, 18 uA/V} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=SN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l23 lab=snx}
C {devices/lab_pin.sym} 380 960 0 1 {name=l24 lab=pdb}
C {devices/lab_pin.sym} 420 990 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l26 lab=vss}
T {power-down switch} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1120 0 0 {name=MND L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l27 lab=nd}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l28 lab=nd}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l30 lab=vdd}
T {V-to-I mirror, lvt for headroom under the input at 1.35 V} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1280 0 0 {name=MNM L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l31 lab=gk}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l32 lab=nd}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l34 lab=vdd}
T {adds the upper V-to-I current to gk} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1440 0 0 {name=MVP L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l35 lab=pq}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l36 lab=vctrl}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l37 lab=sp}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l38 lab=sp}
T {V-to-I, carries the lower half of vctrl} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=RP L=49.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l39 lab=spx}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l40 lab=sp}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l41 lab=vss}
T {47 kohm degeneration} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=SP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l42 lab=spx}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l43 lab=pd}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l45 lab=vdd}
T {power-down switch} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MQ L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l46 lab=pq}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l47 lab=pq}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l49 lab=vss}
T {V-to-I mirror} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=MQM L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l50 lab=gk}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l51 lab=pq}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l53 lab=vss}
T {subtracts the lower V-to-I current from gk} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MKD L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l54 lab=gk}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l55 lab=gk}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l57 lab=vss}
T {unit current sum} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MKM L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l58 lab=gu}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l59 lab=gk}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l61 lab=vss}
T {unit current to the DAC diode} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=MU L=0.3 W=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l62 lab=gu}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l63 lab=gu}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l65 lab=vdd}
T {DAC unit diode} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=M0 L=0.3 W=14 nf=2 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l66 lab=d0}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l67 lab=gu}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l69 lab=vdd}
T {offset weight w0 = 8} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=S0 L=0.15 W=7 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l70 lab=itail}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l71 lab=pd}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l72 lab=d0}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l73 lab=vdd}
T {matches the band switches, off in power-down} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=M1 L=0.3 W=14 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l74 lab=d1}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l75 lab=gu}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l77 lab=vdd}
T {band weight 1} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1280 0 0 {name=S1 L=0.15 W=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l78 lab=itail}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l79 lab=bb0}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l80 lab=d1}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l81 lab=vdd}
T {band switch} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1440 0 0 {name=M2 L=0.3 W=14 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l82 lab=d2}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l83 lab=gu}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l85 lab=vdd}
T {band weight 2} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=S2 L=0.15 W=7 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l86 lab=itail}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l87 lab=bb1}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l88 lab=d2}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l89 lab=vdd}
T {band switch} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1760 0 0 {name=M3 L=0.3 W=14 nf=2 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l90 lab=d3}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l91 lab=gu}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l93 lab=vdd}
T {band weight 4} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=S3 L=0.15 W=7 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l94 lab=itail}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l95 lab=bb2}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l96 lab=d3}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l97 lab=vdd}
T {band switch} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M4 L=0.3 W=14 nf=2 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l98 lab=d4}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l99 lab=gu}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l101 lab=vdd}
T {band weight 8} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 320 0 0 {name=S4 L=0.15 W=7 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l102 lab=itail}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l103 lab=bb3}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l104 lab=d4}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l105 lab=vdd}
T {band switch} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=M5 L=0.3 W=14 nf=2 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l106 lab=d5}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l107 lab=gu}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l109 lab=vdd}
T {band weight 16} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=S5 L=0.15 W=7 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l110 lab=itail}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l111 lab=bb4}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l112 lab=d5}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l113 lab=vdd}
T {band switch} 1910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=N0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l114 lab=bb0}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l115 lab=b0}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l117 lab=vss}
T {band bit inverter} 1910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=P0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l118 lab=bb0}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l119 lab=b0}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l121 lab=vdd}
T {band bit inverter} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l122 lab=bb1}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l123 lab=b1}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l125 lab=vss}
T {band bit inverter} 1910 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1280 0 0 {name=P1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l126 lab=bb1}
C {devices/lab_pin.sym} 1780 1280 0 1 {name=l127 lab=b1}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l129 lab=vdd}
T {band bit inverter} 1910 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1440 0 0 {name=N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l130 lab=bb2}
C {devices/lab_pin.sym} 1780 1440 0 1 {name=l131 lab=b2}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l133 lab=vss}
T {band bit inverter} 1910 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=P2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l134 lab=bb2}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l135 lab=b2}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l137 lab=vdd}
T {band bit inverter} 1910 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=N3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l138 lab=bb3}
C {devices/lab_pin.sym} 1780 1760 0 1 {name=l139 lab=b3}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l141 lab=vss}
T {band bit inverter} 1910 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=P3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l142 lab=bb3}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l143 lab=b3}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l145 lab=vdd}
T {band bit inverter} 2610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 160 0 0 {name=N4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l146 lab=bb4}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l147 lab=b4}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l149 lab=vss}
T {band bit inverter} 2610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 320 0 0 {name=P4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l150 lab=bb4}
C {devices/lab_pin.sym} 2480 320 0 1 {name=l151 lab=b4}
C {devices/lab_pin.sym} 2520 290 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l153 lab=vdd}
T {band bit inverter} 2610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 480 0 0 {name=Q1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 510 0 0 {name=l154 lab=ibias}
C {devices/lab_pin.sym} 2480 480 0 1 {name=l155 lab=pdb}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l157 lab=vdd}
T {power-down clamp} 2610 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 640 0 0 {name=Q2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l158 lab=gu}
C {devices/lab_pin.sym} 2480 640 0 1 {name=l159 lab=pdb}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l161 lab=vdd}
T {power-down clamp} 2610 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=Q3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l162 lab=nd}
C {devices/lab_pin.sym} 2480 800 0 1 {name=l163 lab=pdb}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l165 lab=vdd}
T {power-down clamp} 2610 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 960 0 0 {name=Q4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l166 lab=gk}
C {devices/lab_pin.sym} 2480 960 0 1 {name=l167 lab=pd}
C {devices/lab_pin.sym} 2520 990 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 2520 960 0 0 {name=l169 lab=vss}
T {power-down clamp} 2610 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 0 {name=Q5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1090 0 0 {name=l170 lab=pq}
C {devices/lab_pin.sym} 2480 1120 0 1 {name=l171 lab=pd}
C {devices/lab_pin.sym} 2520 1150 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 2520 1120 0 0 {name=l173 lab=vss}
T {power-down clamp} 2610 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1280 0 0 {name=CW1 value=6f m=1}
C {devices/lab_pin.sym} 2500 1250 0 0 {name=l174 lab=pdb}
C {devices/lab_pin.sym} 2500 1310 0 0 {name=l175 lab=vss}
T {wire, 35 um half-perimeter} 2610 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1440 0 0 {name=CW2 value=6f m=1}
C {devices/lab_pin.sym} 2500 1410 0 0 {name=l176 lab=gk}
C {devices/lab_pin.sym} 2500 1470 0 0 {name=l177 lab=vss}
T {wire} 2610 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1600 0 0 {name=CW3 value=6f m=1}
C {devices/lab_pin.sym} 2500 1570 0 0 {name=l178 lab=sn}
C {devices/lab_pin.sym} 2500 1630 0 0 {name=l179 lab=vss}
T {wire} 2610 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1760 0 0 {name=CW4 value=6f m=1}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l180 lab=snx}
C {devices/lab_pin.sym} 2500 1790 0 0 {name=l181 lab=vss}
T {wire} 2610 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 0 0 0 {name=CW5 value=6f m=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l182 lab=nd}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l183 lab=vss}
T {wire} 3310 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 160 0 0 {name=CW6 value=6f m=1}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l184 lab=sp}
C {devices/lab_pin.sym} 3200 190 0 0 {name=l185 lab=vss}
T {wire} 3310 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 320 0 0 {name=CW7 value=6f m=1}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l186 lab=spx}
C {devices/lab_pin.sym} 3200 350 0 0 {name=l187 lab=vss}
T {wire} 3310 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 480 0 0 {name=CW8 value=6f m=1}
C {devices/lab_pin.sym} 3200 450 0 0 {name=l188 lab=pq}
C {devices/lab_pin.sym} 3200 510 0 0 {name=l189 lab=vss}
T {wire} 3310 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 640 0 0 {name=CW9 value=6f m=1}
C {devices/lab_pin.sym} 3200 610 0 0 {name=l190 lab=gu}
C {devices/lab_pin.sym} 3200 670 0 0 {name=l191 lab=vss}
T {wire} 3310 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 800 0 0 {name=CW10 value=6f m=1}
C {devices/lab_pin.sym} 3200 770 0 0 {name=l192 lab=d0}
C {devices/lab_pin.sym} 3200 830 0 0 {name=l193 lab=vss}
T {wire} 3310 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 960 0 0 {name=CW11 value=6f m=1}
C {devices/lab_pin.sym} 3200 930 0 0 {name=l194 lab=d1}
C {devices/lab_pin.sym} 3200 990 0 0 {name=l195 lab=vss}
T {wire} 3310 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1120 0 0 {name=CW12 value=6f m=1}
C {devices/lab_pin.sym} 3200 1090 0 0 {name=l196 lab=d2}
C {devices/lab_pin.sym} 3200 1150 0 0 {name=l197 lab=vss}
T {wire} 3310 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1280 0 0 {name=CW13 value=6f m=1}
C {devices/lab_pin.sym} 3200 1250 0 0 {name=l198 lab=d3}
C {devices/lab_pin.sym} 3200 1310 0 0 {name=l199 lab=vss}
T {wire} 3310 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1440 0 0 {name=CW14 value=6f m=1}
C {devices/lab_pin.sym} 3200 1410 0 0 {name=l200 lab=d4}
C {devices/lab_pin.sym} 3200 1470 0 0 {name=l201 lab=vss}
T {wire} 3310 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1600 0 0 {name=CW15 value=6f m=1}
C {devices/lab_pin.sym} 3200 1570 0 0 {name=l202 lab=d5}
C {devices/lab_pin.sym} 3200 1630 0 0 {name=l203 lab=vss}
T {wire} 3310 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1760 0 0 {name=CW16 value=6f m=1}
C {devices/lab_pin.sym} 3200 1730 0 0 {name=l204 lab=bb0}
C {devices/lab_pin.sym} 3200 1790 0 0 {name=l205 lab=vss}
T {wire} 3310 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 0 0 0 {name=CW17 value=6f m=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l206 lab=bb1}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l207 lab=vss}
T {wire} 4010 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 160 0 0 {name=CW18 value=6f m=1}
C {devices/lab_pin.sym} 3900 130 0 0 {name=l208 lab=bb2}
C {devices/lab_pin.sym} 3900 190 0 0 {name=l209 lab=vss}
T {wire} 4010 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 320 0 0 {name=CW19 value=6f m=1}
C {devices/lab_pin.sym} 3900 290 0 0 {name=l210 lab=bb3}
C {devices/lab_pin.sym} 3900 350 0 0 {name=l211 lab=vss}
T {wire} 4010 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 480 0 0 {name=CW20 value=6f m=1}
C {devices/lab_pin.sym} 3900 450 0 0 {name=l212 lab=bb4}
C {devices/lab_pin.sym} 3900 510 0 0 {name=l213 lab=vss}
T {wire} 4010 460 0 0 0.2 0.2 {}
