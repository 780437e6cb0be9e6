v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=ref_clk}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=fb_clk}
C {devices/ipin.sym} 0 80 0 0 {name=p8 lab=pfd_rst}
C {devices/opin.sym} 0 120 0 0 {name=p2 lab=up}
C {devices/opin.sym} 0 160 0 0 {name=p3 lab=upb}
C {devices/opin.sym} 0 200 0 0 {name=p4 lab=dn}
C {devices/opin.sym} 0 240 0 0 {name=p5 lab=dnb}
C {devices/iopin.sym} 0 280 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p7 lab=vss}
T {up flop: arm latch, set gate, output latch} 380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MAU1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l0 lab=arm_up}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=rst}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vss}
T {arm cleared by the reset, off the timing path} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MAU2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l4 lab=arm_up}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=ref_clk}
C {devices/lab_pin.sym} 420 190 0 0 {name=l6 lab=arm_up_n}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vss}
T {keeps the arm clear while ref_clk stays high} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MAU3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l8 lab=arm_up_n}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=arm_upb}
C {devices/lab_pin.sym} 420 350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vss}
T {as MAU2} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MAU4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=rst}
C {devices/lab_pin.sym} 420 510 0 0 {name=l14 lab=arm_up_p}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vdd}
T {arms while ref_clk is low, twice the nmos for the two-high stack} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MAU5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l16 lab=arm_up_p}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=ref_clk}
C {devices/lab_pin.sym} 420 670 0 0 {name=l18 lab=arm_up}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vdd}
T {as MAU4} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MAU6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l20 lab=arm_up_p}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=arm_upb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l22 lab=arm_up}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vdd}
T {holds the arm through a high ref_clk} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MAU7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l24 lab=arm_upb}
C {devices/lab_pin.sym} 380 960 0 1 {name=l25 lab=arm_up}
C {devices/lab_pin.sym} 420 990 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l27 lab=vss}
T {arm latch inverter, minimum} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MAU8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l29 lab=arm_up}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l30 lab=arm_upb}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l31 lab=vdd}
T {as MAU7} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MSU1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l32 lab=set_up}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l33 lab=ref_clk}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l34 lab=set_up_n}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l35 lab=vss}
T {set path, 2 um so that its threshold mismatch stays small, clock nearest the output} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MSU2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l36 lab=set_up_n}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l37 lab=arm_up}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l39 lab=vss}
T {as MSU1} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MSU3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l41 lab=ref_clk}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l42 lab=set_up}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l43 lab=vdd}
T {lifts set_up on the falling clock, off the timing path} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=MSU4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l45 lab=arm_up}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l46 lab=set_up}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l47 lab=vdd}
T {lifts set_up when the reset clears the arm} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=MQU1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l48 lab=qu}
C {devices/lab_pin.sym} 380 1920 0 1 {name=l49 lab=rst}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 420 1920 0 0 {name=l51 lab=vss}
T {reset path, clears qu in one stage, 2 um for matching} 510 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2080 0 0 {name=MQU2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l52 lab=qu}
C {devices/lab_pin.sym} 380 2080 0 1 {name=l53 lab=set_up}
C {devices/lab_pin.sym} 420 2110 0 0 {name=l54 lab=qu_n}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l55 lab=vss}
T {holds qu low between comparisons, minimum} 510 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2240 0 0 {name=MQU3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l56 lab=qu_n}
C {devices/lab_pin.sym} 380 2240 0 1 {name=l57 lab=qub}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 420 2240 0 0 {name=l59 lab=vss}
T {as MQU2} 510 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MQU4 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 380 2400 0 1 {name=l61 lab=rst}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l62 lab=qu_p}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l63 lab=vdd}
T {set path, two high, 3 um for speed and matching} 510 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2560 0 0 {name=MQU5 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l64 lab=qu_p}
C {devices/lab_pin.sym} 380 2560 0 1 {name=l65 lab=set_up}
C {devices/lab_pin.sym} 420 2590 0 0 {name=l66 lab=qu}
C {devices/lab_pin.sym} 420 2560 0 0 {name=l67 lab=vdd}
T {as MQU4} 510 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2720 0 0 {name=MQU6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2690 0 0 {name=l68 lab=qu_p}
C {devices/lab_pin.sym} 380 2720 0 1 {name=l69 lab=qub}
C {devices/lab_pin.sym} 420 2750 0 0 {name=l70 lab=qu}
C {devices/lab_pin.sym} 420 2720 0 0 {name=l71 lab=vdd}
T {keeps qu set once set_up returns, minimum} 510 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=MQU7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2850 0 0 {name=l72 lab=qub}
C {devices/lab_pin.sym} 380 2880 0 1 {name=l73 lab=qu}
C {devices/lab_pin.sym} 420 2910 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 420 2880 0 0 {name=l75 lab=vss}
T {latch inverter, also drives the upb buffer} 510 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3040 0 0 {name=MQU8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3010 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 380 3040 0 1 {name=l77 lab=qu}
C {devices/lab_pin.sym} 420 3070 0 0 {name=l78 lab=qub}
C {devices/lab_pin.sym} 420 3040 0 0 {name=l79 lab=vdd}
T {as MQU7} 510 3020 0 0 0.2 0.2 {}
T {down flop, as the up flop} 1380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MAD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l80 lab=arm_dn}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l81 lab=rst}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l83 lab=vss}
T {as MAU1} 1510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MAD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l84 lab=arm_dn}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l85 lab=fb_clk}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l86 lab=arm_dn_n}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l87 lab=vss}
T {as MAU2} 1510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MAD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l88 lab=arm_dn_n}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l89 lab=arm_dnb}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l91 lab=vss}
T {as MAU3} 1510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=MAD4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1380 480 0 1 {name=l93 lab=rst}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l94 lab=arm_dn_p}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l95 lab=vdd}
T {as MAU4} 1510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MAD5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l96 lab=arm_dn_p}
C {devices/lab_pin.sym} 1380 640 0 1 {name=l97 lab=fb_clk}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l98 lab=arm_dn}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l99 lab=vdd}
T {as MAU5} 1510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MAD6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l100 lab=arm_dn_p}
C {devices/lab_pin.sym} 1380 800 0 1 {name=l101 lab=arm_dnb}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l102 lab=arm_dn}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l103 lab=vdd}
T {as MAU6} 1510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=MAD7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l104 lab=arm_dnb}
C {devices/lab_pin.sym} 1380 960 0 1 {name=l105 lab=arm_dn}
C {devices/lab_pin.sym} 1420 990 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l107 lab=vss}
T {as MAU7} 1510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MAD8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1090 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1380 1120 0 1 {name=l109 lab=arm_dn}
C {devices/lab_pin.sym} 1420 1150 0 0 {name=l110 lab=arm_dnb}
C {devices/lab_pin.sym} 1420 1120 0 0 {name=l111 lab=vdd}
T {as MAU8} 1510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=MSD1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1250 0 0 {name=l112 lab=set_dn}
C {devices/lab_pin.sym} 1380 1280 0 1 {name=l113 lab=fb_clk}
C {devices/lab_pin.sym} 1420 1310 0 0 {name=l114 lab=set_dn_n}
C {devices/lab_pin.sym} 1420 1280 0 0 {name=l115 lab=vss}
T {as MSU1} 1510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=MSD2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1410 0 0 {name=l116 lab=set_dn_n}
C {devices/lab_pin.sym} 1380 1440 0 1 {name=l117 lab=arm_dn}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1420 1440 0 0 {name=l119 lab=vss}
T {as MSU2} 1510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=MSD3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1380 1600 0 1 {name=l121 lab=fb_clk}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l122 lab=set_dn}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l123 lab=vdd}
T {as MSU3} 1510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=MSD4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1380 1760 0 1 {name=l125 lab=arm_dn}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l126 lab=set_dn}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l127 lab=vdd}
T {as MSU4} 1510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=MQD1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1890 0 0 {name=l128 lab=qd}
C {devices/lab_pin.sym} 1380 1920 0 1 {name=l129 lab=rst}
C {devices/lab_pin.sym} 1420 1950 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1420 1920 0 0 {name=l131 lab=vss}
T {as MQU1} 1510 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2080 0 0 {name=MQD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2050 0 0 {name=l132 lab=qd}
C {devices/lab_pin.sym} 1380 2080 0 1 {name=l133 lab=set_dn}
C {devices/lab_pin.sym} 1420 2110 0 0 {name=l134 lab=qd_n}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l135 lab=vss}
T {as MQU2} 1510 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2240 0 0 {name=MQD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2210 0 0 {name=l136 lab=qd_n}
C {devices/lab_pin.sym} 1380 2240 0 1 {name=l137 lab=qdb}
C {devices/lab_pin.sym} 1420 2270 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1420 2240 0 0 {name=l139 lab=vss}
T {as MQU3} 1510 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2400 0 0 {name=MQD4 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1380 2400 0 1 {name=l141 lab=rst}
C {devices/lab_pin.sym} 1420 2430 0 0 {name=l142 lab=qd_p}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l143 lab=vdd}
T {as MQU4} 1510 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2560 0 0 {name=MQD5 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2530 0 0 {name=l144 lab=qd_p}
C {devices/lab_pin.sym} 1380 2560 0 1 {name=l145 lab=set_dn}
C {devices/lab_pin.sym} 1420 2590 0 0 {name=l146 lab=qd}
C {devices/lab_pin.sym} 1420 2560 0 0 {name=l147 lab=vdd}
T {as MQU5} 1510 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2720 0 0 {name=MQD6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2690 0 0 {name=l148 lab=qd_p}
C {devices/lab_pin.sym} 1380 2720 0 1 {name=l149 lab=qdb}
C {devices/lab_pin.sym} 1420 2750 0 0 {name=l150 lab=qd}
C {devices/lab_pin.sym} 1420 2720 0 0 {name=l151 lab=vdd}
T {as MQU6} 1510 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2880 0 0 {name=MQD7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2850 0 0 {name=l152 lab=qdb}
C {devices/lab_pin.sym} 1380 2880 0 1 {name=l153 lab=qd}
C {devices/lab_pin.sym} 1420 2910 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1420 2880 0 0 {name=l155 lab=vss}
T {as MQU7} 1510 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3040 0 0 {name=MQD8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3010 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1380 3040 0 1 {name=l157 lab=qd}
C {devices/lab_pin.sym} 1420 3070 0 0 {name=l158 lab=qdb}
C {devices/lab_pin.sym} 1420 3040 0 0 {name=l159 lab=vdd}
T {as MQU8} 1510 3020 0 0 0.2 0.2 {}
T {reset: both set or pfd_rst high, then a delay that sets the pulse} 2380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l160 lab=rstb}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l161 lab=qu}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l162 lab=rst_n}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l163 lab=vss}
T {both flops set, one gate load on qu and qd} 2510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l164 lab=rst_n}
C {devices/lab_pin.sym} 2380 160 0 1 {name=l165 lab=qd}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2420 160 0 0 {name=l167 lab=vss}
T {as MR1} 2510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 320 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l168 lab=rstb}
C {devices/lab_pin.sym} 2380 320 0 1 {name=l169 lab=pfd_rst}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l171 lab=vss}
T {holds both clear while pfd_rst is high} 2510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 480 0 0 {name=MR4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 2380 480 0 1 {name=l173 lab=pfd_rst}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l174 lab=rst_p}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l175 lab=vdd}
T {two high, twice the nmos} 2510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 640 0 0 {name=MR5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 610 0 0 {name=l176 lab=rst_p}
C {devices/lab_pin.sym} 2380 640 0 1 {name=l177 lab=qu}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l178 lab=rstb}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l179 lab=vdd}
T {as MR4} 2510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MR6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l180 lab=rst_p}
C {devices/lab_pin.sym} 2380 800 0 1 {name=l181 lab=qd}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l182 lab=rstb}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l183 lab=vdd}
T {as MR4} 2510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=MD1 L=0.22 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l184 lab=rst_d1}
C {devices/lab_pin.sym} 2380 960 0 1 {name=l185 lab=rstb}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l187 lab=vss}
T {delay, L = 0.22 um puts the reset pulse in the middle of 200 to 500 ps} 2510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1120 0 0 {name=MD2 L=0.22 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1090 0 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 2380 1120 0 1 {name=l189 lab=rstb}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l190 lab=rst_d1}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l191 lab=vdd}
T {as MD1} 2510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1280 0 0 {name=MD3 L=0.22 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1250 0 0 {name=l192 lab=rst_d2}
C {devices/lab_pin.sym} 2380 1280 0 1 {name=l193 lab=rst_d1}
C {devices/lab_pin.sym} 2420 1310 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 2420 1280 0 0 {name=l195 lab=vss}
T {as MD1} 2510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=MD4 L=0.22 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1410 0 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 2380 1440 0 1 {name=l197 lab=rst_d1}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l198 lab=rst_d2}
C {devices/lab_pin.sym} 2420 1440 0 0 {name=l199 lab=vdd}
T {as MD1} 2510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1600 0 0 {name=MD5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l200 lab=rst}
C {devices/lab_pin.sym} 2380 1600 0 1 {name=l201 lab=rst_d2}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l203 lab=vss}
T {drives the eight reset gates of both flops, about 20 fF} 2510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1760 0 0 {name=MD6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1730 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 2380 1760 0 1 {name=l205 lab=rst_d2}
C {devices/lab_pin.sym} 2420 1790 0 0 {name=l206 lab=rst}
C {devices/lab_pin.sym} 2420 1760 0 0 {name=l207 lab=vdd}
T {as MD5} 2510 1740 0 0 0.2 0.2 {}
T {output buffers} 3380 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MOU1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l208 lab=up_m}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l209 lab=qu}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l211 lab=vss}
T {first stage, a third of the last} 3510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 160 0 0 {name=MOU2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 3380 160 0 1 {name=l213 lab=qu}
C {devices/lab_pin.sym} 3420 190 0 0 {name=l214 lab=up_m}
C {devices/lab_pin.sym} 3420 160 0 0 {name=l215 lab=vdd}
T {as MOU1} 3510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 320 0 0 {name=MOU3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 290 0 0 {name=l216 lab=up}
C {devices/lab_pin.sym} 3380 320 0 1 {name=l217 lab=up_m}
C {devices/lab_pin.sym} 3420 350 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 3420 320 0 0 {name=l219 lab=vss}
T {about 33 fF of pump, phase window and route} 3510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 480 0 0 {name=MOU4 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 450 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 3380 480 0 1 {name=l221 lab=up_m}
C {devices/lab_pin.sym} 3420 510 0 0 {name=l222 lab=up}
C {devices/lab_pin.sym} 3420 480 0 0 {name=l223 lab=vdd}
T {as MOU3} 3510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 640 0 0 {name=MOUB1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 610 0 0 {name=l224 lab=upb_m}
C {devices/lab_pin.sym} 3380 640 0 1 {name=l225 lab=qub}
C {devices/lab_pin.sym} 3420 670 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3420 640 0 0 {name=l227 lab=vss}
T {matched to up} 3510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 800 0 0 {name=MOUB2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 770 0 0 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 3380 800 0 1 {name=l229 lab=qub}
C {devices/lab_pin.sym} 3420 830 0 0 {name=l230 lab=upb_m}
C {devices/lab_pin.sym} 3420 800 0 0 {name=l231 lab=vdd}
T {matched to up} 3510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 960 0 0 {name=MOUB3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 930 0 0 {name=l232 lab=upb}
C {devices/lab_pin.sym} 3380 960 0 1 {name=l233 lab=upb_m}
C {devices/lab_pin.sym} 3420 990 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 3420 960 0 0 {name=l235 lab=vss}
T {matched to up} 3510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1120 0 0 {name=MOUB4 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1090 0 0 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 3380 1120 0 1 {name=l237 lab=upb_m}
C {devices/lab_pin.sym} 3420 1150 0 0 {name=l238 lab=upb}
C {devices/lab_pin.sym} 3420 1120 0 0 {name=l239 lab=vdd}
T {matched to up} 3510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1280 0 0 {name=MOD1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1250 0 0 {name=l240 lab=dn_m}
C {devices/lab_pin.sym} 3380 1280 0 1 {name=l241 lab=qd}
C {devices/lab_pin.sym} 3420 1310 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 3420 1280 0 0 {name=l243 lab=vss}
T {as MOU1} 3510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1440 0 0 {name=MOD2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1410 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 3380 1440 0 1 {name=l245 lab=qd}
C {devices/lab_pin.sym} 3420 1470 0 0 {name=l246 lab=dn_m}
C {devices/lab_pin.sym} 3420 1440 0 0 {name=l247 lab=vdd}
T {as MOU2} 3510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1600 0 0 {name=MOD3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1570 0 0 {name=l248 lab=dn}
C {devices/lab_pin.sym} 3380 1600 0 1 {name=l249 lab=dn_m}
C {devices/lab_pin.sym} 3420 1630 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 3420 1600 0 0 {name=l251 lab=vss}
T {as MOU3} 3510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1760 0 0 {name=MOD4 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1730 0 0 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 3380 1760 0 1 {name=l253 lab=dn_m}
C {devices/lab_pin.sym} 3420 1790 0 0 {name=l254 lab=dn}
C {devices/lab_pin.sym} 3420 1760 0 0 {name=l255 lab=vdd}
T {as MOU4} 3510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1920 0 0 {name=MODB1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1890 0 0 {name=l256 lab=dnb_m}
C {devices/lab_pin.sym} 3380 1920 0 1 {name=l257 lab=qdb}
C {devices/lab_pin.sym} 3420 1950 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 3420 1920 0 0 {name=l259 lab=vss}
T {matched to dn} 3510 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 2080 0 0 {name=MODB2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 2050 0 0 {name=l260 lab=vdd}
C {devices/lab_pin.sym} 3380 2080 0 1 {name=l261 lab=qdb}
C {devices/lab_pin.sym} 3420 2110 0 0 {name=l262 lab=dnb_m}
C {devices/lab_pin.sym} 3420 2080 0 0 {name=l263 lab=vdd}
T {matched to dn} 3510 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 2240 0 0 {name=MODB3 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 2210 0 0 {name=l264 lab=dnb}
C {devices/lab_pin.sym} 3380 2240 0 1 {name=l265 lab=dnb_m}
C {devices/lab_pin.sym} 3420 2270 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 3420 2240 0 0 {name=l267 lab=vss}
T {matched to dn} 3510 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 2400 0 0 {name=MODB4 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 2370 0 0 {name=l268 lab=vdd}
C {devices/lab_pin.sym} 3380 2400 0 1 {name=l269 lab=dnb_m}
C {devices/lab_pin.sym} 3420 2430 0 0 {name=l270 lab=dnb}
C {devices/lab_pin.sym} 3420 2400 0 0 {name=l271 lab=vdd}
T {matched to dn} 3510 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2080 0 0 {name=CW1 value=2f m=1}
C {devices/lab_pin.sym} 2400 2050 0 0 {name=l272 lab=qu}
C {devices/lab_pin.sym} 2400 2110 0 0 {name=l273 lab=vss}
T {7 um route} 2510 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2240 0 0 {name=CW2 value=2f m=1}
C {devices/lab_pin.sym} 2400 2210 0 0 {name=l274 lab=qub}
C {devices/lab_pin.sym} 2400 2270 0 0 {name=l275 lab=vss}
T {7 um route} 2510 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2400 0 0 {name=CW3 value=2f m=1}
C {devices/lab_pin.sym} 2400 2370 0 0 {name=l276 lab=qd}
C {devices/lab_pin.sym} 2400 2430 0 0 {name=l277 lab=vss}
T {7 um route} 2510 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2560 0 0 {name=CW4 value=2f m=1}
C {devices/lab_pin.sym} 2400 2530 0 0 {name=l278 lab=qdb}
C {devices/lab_pin.sym} 2400 2590 0 0 {name=l279 lab=vss}
T {7 um route} 2510 2540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 2720 0 0 {name=CW5 value=2f m=1}
C {devices/lab_pin.sym} 2400 2690 0 0 {name=l280 lab=rstb}
C {devices/lab_pin.sym} 2400 2750 0 0 {name=l281 lab=vss}
T {7 um route} 2510 2700 0 0 0.2 0.2 {}
