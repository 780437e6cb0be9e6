v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qdiv: quadrature divide-by-2, C2MOS master-slave latches} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=ck}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=ckb}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 0 120 0 0 {name=p3 lab=i}
C {devices/opin.sym} 0 160 0 0 {name=p4 lab=ib}
C {devices/opin.sym} 0 200 0 0 {name=p5 lab=q}
C {devices/opin.sym} 0 240 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l0 lab=xin_up}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=y}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vdd}
T {master input, two 7.5 um fingers for matching} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MP2 L=0.15 W=15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l4 lab=x}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 420 130 0 0 {name=l6 lab=xin_up}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vdd}
T {master input, clock pull-up, 7.5 um fingers} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MN1 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l8 lab=x}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=ck}
C {devices/lab_pin.sym} 420 350 0 0 {name=l10 lab=xin_dn}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vss}
T {master input, clock pull-down, 3 um fingers} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MN2 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l12 lab=xin_dn}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} 420 510 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vss}
T {master input, two 3 um fingers for matching} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MP3 L=0.15 W=15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l16 lab=xbin_up}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=yb}
C {devices/lab_pin.sym} 420 610 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vdd}
T {master input, two 7.5 um fingers for matching} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP4 L=0.15 W=15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l20 lab=xb}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=ckb}
C {devices/lab_pin.sym} 420 770 0 0 {name=l22 lab=xbin_up}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vdd}
T {master input, clock pull-up, 7.5 um fingers} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MN3 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l24 lab=xb}
C {devices/lab_pin.sym} 380 960 0 1 {name=l25 lab=ck}
C {devices/lab_pin.sym} 420 990 0 0 {name=l26 lab=xbin_dn}
C {devices/lab_pin.sym} 420 960 0 0 {name=l27 lab=vss}
T {master input, clock pull-down, 3 um fingers} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MN4 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l28 lab=xbin_dn}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l29 lab=yb}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l31 lab=vss}
T {master input, two 3 um fingers for matching} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1280 0 0 {name=MP5 L=0.15 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l32 lab=xkeep_up}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l33 lab=xb}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l35 lab=vdd}
T {master keeper, half the input stage} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MP6 L=0.15 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l36 lab=x}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l37 lab=ck}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l38 lab=xkeep_up}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l39 lab=vdd}
T {master keeper, clock pull-up} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MN5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l41 lab=ckb}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l42 lab=xkeep_dn}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l43 lab=vss}
T {master keeper, clock pull-down} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MN6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l44 lab=xkeep_dn}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l45 lab=xb}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l47 lab=vss}
T {master keeper, half the input stage} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP7 L=0.15 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l48 lab=xbkeep_up}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l49 lab=x}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l51 lab=vdd}
T {master keeper, half the input stage} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=MP8 L=0.15 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l52 lab=xb}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l53 lab=ck}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l54 lab=xbkeep_up}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l55 lab=vdd}
T {master keeper, clock pull-up} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MN7 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l56 lab=xb}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l57 lab=ckb}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l58 lab=xbkeep_dn}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l59 lab=vss}
T {master keeper, clock pull-down} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MN8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l60 lab=xbkeep_dn}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l61 lab=x}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l63 lab=vss}
T {master keeper, half the input stage} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=MP9 L=0.15 W=15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l64 lab=yin_up}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l65 lab=xb}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l67 lab=vdd}
T {slave input, two 7.5 um fingers for matching} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MP10 L=0.15 W=15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l68 lab=y}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l69 lab=ck}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l70 lab=yin_up}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l71 lab=vdd}
T {slave input, clock pull-up, 7.5 um fingers} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 0 {name=MN9 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l72 lab=y}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l73 lab=ckb}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l74 lab=yin_dn}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l75 lab=vss}
T {slave input, clock pull-down, 3 um fingers} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1120 0 0 {name=MN10 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l76 lab=yin_dn}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l77 lab=xb}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l79 lab=vss}
T {slave input, two 3 um fingers for matching} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1280 0 0 {name=MP11 L=0.15 W=15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l80 lab=ybin_up}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l81 lab=x}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l83 lab=vdd}
T {slave input, two 7.5 um fingers for matching} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1440 0 0 {name=MP12 L=0.15 W=15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l84 lab=yb}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l85 lab=ck}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l86 lab=ybin_up}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l87 lab=vdd}
T {slave input, clock pull-up, 7.5 um fingers} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=MN11 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l88 lab=yb}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l89 lab=ckb}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l90 lab=ybin_dn}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l91 lab=vss}
T {slave input, clock pull-down, 3 um fingers} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1760 0 0 {name=MN12 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l92 lab=ybin_dn}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l93 lab=x}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l95 lab=vss}
T {slave input, two 3 um fingers for matching} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP13 L=0.15 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l96 lab=ykeep_up}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l97 lab=yb}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l99 lab=vdd}
T {slave keeper, half the input stage} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MP14 L=0.15 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l100 lab=y}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l101 lab=ckb}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l102 lab=ykeep_up}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l103 lab=vdd}
T {slave keeper, clock pull-up} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MN13 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l104 lab=y}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l105 lab=ck}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l106 lab=ykeep_dn}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l107 lab=vss}
T {slave keeper, clock pull-down} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MN14 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l108 lab=ykeep_dn}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l109 lab=yb}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l111 lab=vss}
T {slave keeper, half the input stage} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=MP15 L=0.15 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l112 lab=ybkeep_up}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l113 lab=y}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l115 lab=vdd}
T {slave keeper, half the input stage} 1910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MP16 L=0.15 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l116 lab=yb}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l117 lab=ckb}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l118 lab=ybkeep_up}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l119 lab=vdd}
T {slave keeper, clock pull-up} 1910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MN15 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l120 lab=yb}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l121 lab=ck}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l122 lab=ybkeep_dn}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l123 lab=vss}
T {slave keeper, clock pull-down} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MN16 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l124 lab=ybkeep_dn}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l125 lab=y}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l127 lab=vss}
T {slave keeper, half the input stage} 1910 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1280 0 0 {name=MP17 L=0.15 W=18.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l128 lab=i_up}
C {devices/lab_pin.sym} 1780 1280 0 1 {name=l129 lab=pd}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l131 lab=vdd}
T {series pair, 6.25 um fingers centre the duty} 1910 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MP18 L=0.15 W=18.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l132 lab=i}
C {devices/lab_pin.sym} 1780 1440 0 1 {name=l133 lab=xb}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l134 lab=i_up}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l135 lab=vdd}
T {stacked, next to the output} 1910 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MN17 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l136 lab=i}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l137 lab=xb}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l139 lab=vss}
T {one 3.75 um finger, matching and duty} 1910 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=MN18 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l140 lab=i}
C {devices/lab_pin.sym} 1780 1760 0 1 {name=l141 lab=pd}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l143 lab=vss}
T {holds the output low in pd, as wide as the data nmos} 1910 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP19 L=0.15 W=18.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l144 lab=ib_up}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l145 lab=pd}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l147 lab=vdd}
T {series pair, 6.25 um fingers centre the duty} 2610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 160 0 0 {name=MP20 L=0.15 W=18.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l148 lab=ib}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l149 lab=x}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l150 lab=ib_up}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l151 lab=vdd}
T {stacked, next to the output} 2610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MN19 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 290 0 0 {name=l152 lab=ib}
C {devices/lab_pin.sym} 2480 320 0 1 {name=l153 lab=x}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l155 lab=vss}
T {one 3.75 um finger, matching and duty} 2610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 480 0 0 {name=MN20 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l156 lab=ib}
C {devices/lab_pin.sym} 2480 480 0 1 {name=l157 lab=pd}
C {devices/lab_pin.sym} 2520 510 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l159 lab=vss}
T {holds the output low in pd, as wide as the data nmos} 2610 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 640 0 0 {name=MP21 L=0.15 W=18.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l160 lab=q_up}
C {devices/lab_pin.sym} 2480 640 0 1 {name=l161 lab=pd}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l163 lab=vdd}
T {series pair, 6.25 um fingers centre the duty} 2610 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MP22 L=0.15 W=18.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l164 lab=q}
C {devices/lab_pin.sym} 2480 800 0 1 {name=l165 lab=yb}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l166 lab=q_up}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l167 lab=vdd}
T {stacked, next to the output} 2610 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 960 0 0 {name=MN21 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l168 lab=q}
C {devices/lab_pin.sym} 2480 960 0 1 {name=l169 lab=yb}
C {devices/lab_pin.sym} 2520 990 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2520 960 0 0 {name=l171 lab=vss}
T {one 3.75 um finger, matching and duty} 2610 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 0 {name=MN22 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1090 0 0 {name=l172 lab=q}
C {devices/lab_pin.sym} 2480 1120 0 1 {name=l173 lab=pd}
C {devices/lab_pin.sym} 2520 1150 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2520 1120 0 0 {name=l175 lab=vss}
T {holds the output low in pd, as wide as the data nmos} 2610 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1280 0 0 {name=MP23 L=0.15 W=18.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1310 0 0 {name=l176 lab=qb_up}
C {devices/lab_pin.sym} 2480 1280 0 1 {name=l177 lab=pd}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 2520 1280 0 0 {name=l179 lab=vdd}
T {series pair, 6.25 um fingers centre the duty} 2610 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1440 0 0 {name=MP24 L=0.15 W=18.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l180 lab=qb}
C {devices/lab_pin.sym} 2480 1440 0 1 {name=l181 lab=y}
C {devices/lab_pin.sym} 2520 1410 0 0 {name=l182 lab=qb_up}
C {devices/lab_pin.sym} 2520 1440 0 0 {name=l183 lab=vdd}
T {stacked, next to the output} 2610 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1600 0 0 {name=MN23 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1570 0 0 {name=l184 lab=qb}
C {devices/lab_pin.sym} 2480 1600 0 1 {name=l185 lab=y}
C {devices/lab_pin.sym} 2520 1630 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2520 1600 0 0 {name=l187 lab=vss}
T {one 3.75 um finger, matching and duty} 2610 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1760 0 0 {name=MN24 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1730 0 0 {name=l188 lab=qb}
C {devices/lab_pin.sym} 2480 1760 0 1 {name=l189 lab=pd}
C {devices/lab_pin.sym} 2520 1790 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2520 1760 0 0 {name=l191 lab=vss}
T {holds the output low in pd, as wide as the data nmos} 2610 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP25 L=0.15 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l192 lab=i_cc}
C {devices/lab_pin.sym} 3180 0 0 1 {name=l193 lab=pd}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l195 lab=vdd}
T {coupling pd pull-up, 6.25 um as the driver rows} 3310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 160 0 0 {name=MP26 L=0.15 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 190 0 0 {name=l196 lab=i}
C {devices/lab_pin.sym} 3180 160 0 1 {name=l197 lab=ib}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l198 lab=i_cc}
C {devices/lab_pin.sym} 3220 160 0 0 {name=l199 lab=vdd}
T {coupling, a third of the driver} 3310 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 320 0 0 {name=MN25 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 290 0 0 {name=l200 lab=i}
C {devices/lab_pin.sym} 3180 320 0 1 {name=l201 lab=ib}
C {devices/lab_pin.sym} 3220 350 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l203 lab=vss}
T {coupling, 1.5 um, weaker than the driver} 3310 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 480 0 0 {name=MN26 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 450 0 0 {name=l204 lab=i}
C {devices/lab_pin.sym} 3180 480 0 1 {name=l205 lab=pd}
C {devices/lab_pin.sym} 3220 510 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l207 lab=vss}
T {coupling, low in pd, shares the NOR's pd drain} 3310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 640 0 0 {name=MP27 L=0.15 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 670 0 0 {name=l208 lab=ib_cc}
C {devices/lab_pin.sym} 3180 640 0 1 {name=l209 lab=pd}
C {devices/lab_pin.sym} 3220 610 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 3220 640 0 0 {name=l211 lab=vdd}
T {coupling pd pull-up, 6.25 um as the driver rows} 3310 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=MP28 L=0.15 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l212 lab=ib}
C {devices/lab_pin.sym} 3180 800 0 1 {name=l213 lab=i}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l214 lab=ib_cc}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l215 lab=vdd}
T {coupling, a third of the driver} 3310 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 960 0 0 {name=MN27 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 930 0 0 {name=l216 lab=ib}
C {devices/lab_pin.sym} 3180 960 0 1 {name=l217 lab=i}
C {devices/lab_pin.sym} 3220 990 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 3220 960 0 0 {name=l219 lab=vss}
T {coupling, 1.5 um, weaker than the driver} 3310 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1120 0 0 {name=MN28 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1090 0 0 {name=l220 lab=ib}
C {devices/lab_pin.sym} 3180 1120 0 1 {name=l221 lab=pd}
C {devices/lab_pin.sym} 3220 1150 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 3220 1120 0 0 {name=l223 lab=vss}
T {coupling, low in pd, shares the NOR's pd drain} 3310 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1280 0 0 {name=MP29 L=0.15 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1310 0 0 {name=l224 lab=q_cc}
C {devices/lab_pin.sym} 3180 1280 0 1 {name=l225 lab=pd}
C {devices/lab_pin.sym} 3220 1250 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 3220 1280 0 0 {name=l227 lab=vdd}
T {coupling pd pull-up, 6.25 um as the driver rows} 3310 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1440 0 0 {name=MP30 L=0.15 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1470 0 0 {name=l228 lab=q}
C {devices/lab_pin.sym} 3180 1440 0 1 {name=l229 lab=qb}
C {devices/lab_pin.sym} 3220 1410 0 0 {name=l230 lab=q_cc}
C {devices/lab_pin.sym} 3220 1440 0 0 {name=l231 lab=vdd}
T {coupling, a third of the driver} 3310 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1600 0 0 {name=MN29 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1570 0 0 {name=l232 lab=q}
C {devices/lab_pin.sym} 3180 1600 0 1 {name=l233 lab=qb}
C {devices/lab_pin.sym} 3220 1630 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 3220 1600 0 0 {name=l235 lab=vss}
T {coupling, 1.5 um, weaker than the driver} 3310 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1760 0 0 {name=MN30 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1730 0 0 {name=l236 lab=q}
C {devices/lab_pin.sym} 3180 1760 0 1 {name=l237 lab=pd}
C {devices/lab_pin.sym} 3220 1790 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 3220 1760 0 0 {name=l239 lab=vss}
T {coupling, low in pd, shares the NOR's pd drain} 3310 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MP31 L=0.15 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l240 lab=qb_cc}
C {devices/lab_pin.sym} 3880 0 0 1 {name=l241 lab=pd}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l243 lab=vdd}
T {coupling pd pull-up, 6.25 um as the driver rows} 4010 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 160 0 0 {name=MP32 L=0.15 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 190 0 0 {name=l244 lab=qb}
C {devices/lab_pin.sym} 3880 160 0 1 {name=l245 lab=q}
C {devices/lab_pin.sym} 3920 130 0 0 {name=l246 lab=qb_cc}
C {devices/lab_pin.sym} 3920 160 0 0 {name=l247 lab=vdd}
T {coupling, a third of the driver} 4010 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 320 0 0 {name=MN31 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 290 0 0 {name=l248 lab=qb}
C {devices/lab_pin.sym} 3880 320 0 1 {name=l249 lab=q}
C {devices/lab_pin.sym} 3920 350 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 3920 320 0 0 {name=l251 lab=vss}
T {coupling, 1.5 um, weaker than the driver} 4010 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 480 0 0 {name=MN32 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 450 0 0 {name=l252 lab=qb}
C {devices/lab_pin.sym} 3880 480 0 1 {name=l253 lab=pd}
C {devices/lab_pin.sym} 3920 510 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 3920 480 0 0 {name=l255 lab=vss}
T {coupling, low in pd, shares the NOR's pd drain} 4010 460 0 0 0.2 0.2 {}
