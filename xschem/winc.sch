v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {winc: window comparator on vctrl, 20 mV hysteresis} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=vctrl}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=vwl}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=vwh}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=pd}
C {devices/opin.sym} 0 200 0 0 {name=p5 lab=win_lo}
C {devices/opin.sym} 0 240 0 0 {name=p6 lab=win_hi}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=vss}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=X1 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l0 lab=pd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l1 lab=pdb}
T {complement for the pull-ups} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MR1 L=2 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 380 160 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 420 130 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l5 lab=vdd}
T {two 5 uA fingers} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MR2 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 380 320 0 1 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 420 290 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l9 lab=vdd}
T {5 uA into the nmos diode} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MR3 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 380 480 0 1 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 420 510 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l13 lab=vss}
T {nmos reference for the vwh tail} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 380 640 0 1 {name=l15 lab=pdb}
C {devices/lab_pin.sym} 420 610 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l17 lab=vdd}
T {pd shuts the pmos mirrors} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MR5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 380 800 0 1 {name=l19 lab=pd}
C {devices/lab_pin.sym} 420 830 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l21 lab=vss}
T {pd shuts the nmos mirror} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=ML1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l22 lab=tail_lo}
C {devices/lab_pin.sym} 380 960 0 1 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 420 930 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 420 960 0 0 {name=l25 lab=vdd}
T {5 uA tail} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1120 0 0 {name=ML2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l26 lab=a_lo}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l27 lab=vctrl}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l28 lab=tail_lo}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l29 lab=vdd}
T {lvt keeps the tail in saturation at 1.71 V} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1280 0 0 {name=ML3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l30 lab=b_lo}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l31 lab=vwl}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l32 lab=tail_lo}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l33 lab=vdd}
T {matched to the vctrl side} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1440 0 0 {name=ML4 L=1 W=1 nf=1 mult=5 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l34 lab=a_lo}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l35 lab=a_lo}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l37 lab=vss}
T {diode load} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=ML5 L=1 W=1 nf=1 mult=5 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l38 lab=b_lo}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l39 lab=b_lo}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l41 lab=vss}
T {diode load} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1760 0 0 {name=ML6 L=1 W=1 nf=1 mult=6 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l42 lab=a_lo}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l43 lab=b_lo}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l45 lab=vss}
T {cross pair 6:5, about 20 mV hysteresis} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=ML7 L=1 W=1 nf=1 mult=6 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l46 lab=b_lo}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l47 lab=a_lo}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l49 lab=vss}
T {cross pair 6:5} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=ML8 L=1 W=1 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l50 lab=c_lo}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l51 lab=a_lo}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l53 lab=vss}
T {output stage copies part of the diode current} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=ML9 L=1 W=1 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l54 lab=out_lo}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l55 lab=b_lo}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l57 lab=vss}
T {output stage, other side} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=ML10 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l58 lab=c_lo}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l59 lab=c_lo}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l61 lab=vdd}
T {mirror diode} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=ML11 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l62 lab=out_lo}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l63 lab=c_lo}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l65 lab=vdd}
T {mirror output} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=ML12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l66 lab=out_lo}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l67 lab=pd}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l69 lab=vss}
T {holds the node low in power-down} 1210 780 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 960 0 0 {name=X2 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l70 lab=out_lo}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l71 lab=outb_lo}
T {squares the slow edge} 1210 940 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1100 1120 0 0 {name=X3 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l72 lab=pd}
C {devices/lab_pin.sym} 1040 1140 0 1 {name=l73 lab=outb_lo}
C {devices/lab_pin.sym} 1160 1120 0 0 {name=l74 lab=win_lo}
T {low in power-down} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1280 0 0 {name=MH1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l75 lab=tail_hi}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l76 lab=nbias}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l78 lab=vss}
T {5 uA tail} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1440 0 0 {name=MH2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l79 lab=a_hi}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l80 lab=vctrl}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l81 lab=tail_hi}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l82 lab=vss}
T {lvt keeps the tail in saturation at 1.71 V} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1600 0 0 {name=MH3 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l83 lab=b_hi}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l84 lab=vwh}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l85 lab=tail_hi}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l86 lab=vss}
T {matched to the vctrl side} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1760 0 0 {name=MH4 L=1 W=2 nf=1 mult=7 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l87 lab=a_hi}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l88 lab=a_hi}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l90 lab=vdd}
T {diode load, lvt for input headroom} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MH5 L=1 W=2 nf=1 mult=7 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l91 lab=b_hi}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l92 lab=b_hi}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l94 lab=vdd}
T {diode load} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 160 0 0 {name=MH6 L=1 W=2 nf=1 mult=9 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l95 lab=a_hi}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l96 lab=b_hi}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l98 lab=vdd}
T {cross pair 9:7, about 20 mV hysteresis} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 320 0 0 {name=MH7 L=1 W=2 nf=1 mult=9 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l99 lab=b_hi}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l100 lab=a_hi}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l102 lab=vdd}
T {cross pair 9:7} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 480 0 0 {name=MH8 L=1 W=2 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l103 lab=c_hi}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l104 lab=a_hi}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l106 lab=vdd}
T {output stage copies part of the diode current} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 640 0 0 {name=MH9 L=1 W=2 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l107 lab=out_hi}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l108 lab=b_hi}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l110 lab=vdd}
T {output stage, other side} 1910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MH10 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l111 lab=c_hi}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l112 lab=c_hi}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l114 lab=vss}
T {mirror diode} 1910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MH11 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l115 lab=out_hi}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l116 lab=c_hi}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l118 lab=vss}
T {mirror output} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=MH12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l119 lab=out_hi}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l120 lab=pdb}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l122 lab=vdd}
T {holds the node high in power-down} 1910 1100 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1800 1280 0 0 {name=X4 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 1740 1260 0 1 {name=l123 lab=pd}
C {devices/lab_pin.sym} 1740 1300 0 1 {name=l124 lab=out_hi}
C {devices/lab_pin.sym} 1860 1280 0 0 {name=l125 lab=win_hi}
T {low in power-down} 1910 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1440 0 0 {name=CW1 value=11.5f m=1}
C {devices/lab_pin.sym} 1800 1410 0 0 {name=l126 lab=pdb}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l127 lab=vss}
T {70 um half-perimeter route} 1910 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1600 0 0 {name=CW2 value=11.5f m=1}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l128 lab=nbias}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l129 lab=vss}
T {70 um half-perimeter route} 1910 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1760 0 0 {name=CW3 value=11.5f m=1}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l130 lab=tail_lo}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l131 lab=vss}
T {70 um half-perimeter route} 1910 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 0 0 0 {name=CW4 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l132 lab=a_lo}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l133 lab=vss}
T {70 um half-perimeter route} 2610 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 160 0 0 {name=CW5 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l134 lab=b_lo}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l135 lab=vss}
T {70 um half-perimeter route} 2610 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 320 0 0 {name=CW6 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l136 lab=c_lo}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l137 lab=vss}
T {70 um half-perimeter route} 2610 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 480 0 0 {name=CW7 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l138 lab=out_lo}
C {devices/lab_pin.sym} 2500 510 0 0 {name=l139 lab=vss}
T {70 um half-perimeter route} 2610 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 640 0 0 {name=CW8 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 610 0 0 {name=l140 lab=outb_lo}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l141 lab=vss}
T {70 um half-perimeter route} 2610 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 800 0 0 {name=CW9 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l142 lab=tail_hi}
C {devices/lab_pin.sym} 2500 830 0 0 {name=l143 lab=vss}
T {70 um half-perimeter route} 2610 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 960 0 0 {name=CW10 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l144 lab=a_hi}
C {devices/lab_pin.sym} 2500 990 0 0 {name=l145 lab=vss}
T {70 um half-perimeter route} 2610 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1120 0 0 {name=CW11 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 1090 0 0 {name=l146 lab=b_hi}
C {devices/lab_pin.sym} 2500 1150 0 0 {name=l147 lab=vss}
T {70 um half-perimeter route} 2610 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1280 0 0 {name=CW12 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 1250 0 0 {name=l148 lab=c_hi}
C {devices/lab_pin.sym} 2500 1310 0 0 {name=l149 lab=vss}
T {70 um half-perimeter route} 2610 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1440 0 0 {name=CW13 value=11.5f m=1}
C {devices/lab_pin.sym} 2500 1410 0 0 {name=l150 lab=out_hi}
C {devices/lab_pin.sym} 2500 1470 0 0 {name=l151 lab=vss}
T {70 um half-perimeter route} 2610 1420 0 0 0.2 0.2 {}
