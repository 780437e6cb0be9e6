v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: divide-by-2/3 in static CMOS, with modulus extension input} 0 -160 0 0 0.4 0.4 {}
T {two master-slave latch pairs on pass gates, each keeper pull-down clocked off while its latch writes} 0 -110 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=ck}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=p}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=mod_in}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=ext}
C {devices/opin.sym} 0 160 0 0 {name=p4 lab=out}
C {devices/opin.sym} 0 200 0 0 {name=p5 lab=mod_out}
C {devices/opin.sym} 0 240 0 0 {name=p6 lab=mod_outb}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l0 lab=ckb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=ck}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vss}
T {ckb for four pass gates and two keeper feet} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l4 lab=ckb}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=ck}
C {devices/lab_pin.sym} 420 130 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vdd}
T {twice the nmos, even ckb edges} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l8 lab=a1}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 420 290 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vdd}
T {two high, twice the nmos} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l12 lab=dq}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=mod_out}
C {devices/lab_pin.sym} 420 450 0 0 {name=l14 lab=a1}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vdd}
T {two high, twice the nmos} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l16 lab=dq}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=p}
C {devices/lab_pin.sym} 420 610 0 0 {name=l18 lab=a1}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vdd}
T {two high, twice the nmos} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l20 lab=dq}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=q}
C {devices/lab_pin.sym} 420 830 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vss}
T {toggle pull-down, minimum} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l24 lab=dq}
C {devices/lab_pin.sym} 380 960 0 1 {name=l25 lab=mod_out}
C {devices/lab_pin.sym} 420 990 0 0 {name=l26 lab=a2}
C {devices/lab_pin.sym} 420 960 0 0 {name=l27 lab=vss}
T {swallow path, two in series, still 3x the keeper pmos} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l28 lab=a2}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l31 lab=vss}
T {swallow path, two in series, still 3x the keeper pmos} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l32 lab=aq}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l34 lab=dq}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l35 lab=vss}
T {master pass, open with ck low, minimum} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l36 lab=aq}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l37 lab=ck}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l38 lab=dq}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l39 lab=vdd}
T {master pass, open with ck low, minimum} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M11 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l40 lab=aqb}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l41 lab=aq}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l43 lab=vss}
T {drives out through the slave pass, about 12 fF} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=M12 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l44 lab=aqb}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l45 lab=aq}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l47 lab=vdd}
T {twice the nmos} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1920 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l48 lab=aq}
C {devices/lab_pin.sym} 380 1920 0 1 {name=l49 lab=aqb}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l50 lab=k1}
C {devices/lab_pin.sym} 420 1920 0 0 {name=l51 lab=vss}
T {keeper, off through its foot while the master writes} 510 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2110 0 0 {name=l52 lab=aq}
C {devices/lab_pin.sym} 380 2080 0 1 {name=l53 lab=aqb}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l55 lab=vdd}
T {keeper, weak against any nmos write} 510 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2240 0 0 {name=M15 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l56 lab=out}
C {devices/lab_pin.sym} 380 2240 0 1 {name=l57 lab=ck}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l58 lab=aqb}
C {devices/lab_pin.sym} 420 2240 0 0 {name=l59 lab=vss}
T {slave pass, out is the next cell clock} 510 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l60 lab=out}
C {devices/lab_pin.sym} 380 2400 0 1 {name=l61 lab=ckb}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l62 lab=aqb}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l63 lab=vdd}
T {slave pass, out is the next cell clock} 510 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2560 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l64 lab=q}
C {devices/lab_pin.sym} 380 2560 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 420 2590 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 420 2560 0 0 {name=l67 lab=vss}
T {q to two gates and a keeper, minimum} 510 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2720 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2750 0 0 {name=l68 lab=q}
C {devices/lab_pin.sym} 380 2720 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 420 2690 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 420 2720 0 0 {name=l71 lab=vdd}
T {twice the nmos} 510 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2880 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2850 0 0 {name=l72 lab=out}
C {devices/lab_pin.sym} 380 2880 0 1 {name=l73 lab=q}
C {devices/lab_pin.sym} 420 2910 0 0 {name=l74 lab=k2}
C {devices/lab_pin.sym} 420 2880 0 0 {name=l75 lab=vss}
T {keeper, off through its foot while the slave writes} 510 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3040 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3070 0 0 {name=l76 lab=out}
C {devices/lab_pin.sym} 380 3040 0 1 {name=l77 lab=q}
C {devices/lab_pin.sym} 420 3010 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 420 3040 0 0 {name=l79 lab=vdd}
T {keeper, weak against any nmos write} 510 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l80 lab=dm}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l81 lab=q}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l83 lab=vdd}
T {single device, as wide as the stacked pair} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l84 lab=a3}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l85 lab=mod_in}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l87 lab=vdd}
T {two high, twice the nmos} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l88 lab=dm}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l89 lab=ext}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l90 lab=a3}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l91 lab=vdd}
T {two high, twice the nmos} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l92 lab=dm}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l93 lab=q}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l94 lab=a4}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l95 lab=vss}
T {two in series, still 3x the keeper pmos} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l96 lab=a4}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l97 lab=mod_in}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l99 lab=vss}
T {two in series, still 3x the keeper pmos} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l100 lab=a4}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l101 lab=ext}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l103 lab=vss}
T {two in series, still 3x the keeper pmos} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l104 lab=am}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l105 lab=ckb}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l106 lab=dm}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l107 lab=vss}
T {master pass, open with ck low, minimum} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l108 lab=am}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l109 lab=ck}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l110 lab=dm}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l111 lab=vdd}
T {master pass, open with ck low, minimum} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1280 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l112 lab=amb}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l113 lab=am}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l115 lab=vss}
T {drives mod_out through the slave pass, about 8 fF} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1440 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l116 lab=amb}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l117 lab=am}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l119 lab=vdd}
T {twice the nmos} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l120 lab=am}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l121 lab=amb}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l122 lab=k3}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l123 lab=vss}
T {keeper, off through its foot while the master writes} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1760 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l124 lab=am}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l125 lab=amb}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l127 lab=vdd}
T {keeper, weak against any nmos write} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1920 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1890 0 0 {name=l128 lab=mod_out}
C {devices/lab_pin.sym} 1080 1920 0 1 {name=l129 lab=ck}
C {devices/lab_pin.sym} 1120 1950 0 0 {name=l130 lab=amb}
C {devices/lab_pin.sym} 1120 1920 0 0 {name=l131 lab=vss}
T {slave pass, minimum, mod_out has a full period} 1210 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2080 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2110 0 0 {name=l132 lab=mod_out}
C {devices/lab_pin.sym} 1080 2080 0 1 {name=l133 lab=ckb}
C {devices/lab_pin.sym} 1120 2050 0 0 {name=l134 lab=amb}
C {devices/lab_pin.sym} 1120 2080 0 0 {name=l135 lab=vdd}
T {slave pass, minimum, mod_out has a full period} 1210 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2240 0 0 {name=M35 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2210 0 0 {name=l136 lab=mod_outb}
C {devices/lab_pin.sym} 1080 2240 0 1 {name=l137 lab=mod_out}
C {devices/lab_pin.sym} 1120 2270 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1120 2240 0 0 {name=l139 lab=vss}
T {mod_outb to the first cell, about 10 fF} 1210 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2400 0 0 {name=M36 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2430 0 0 {name=l140 lab=mod_outb}
C {devices/lab_pin.sym} 1080 2400 0 1 {name=l141 lab=mod_out}
C {devices/lab_pin.sym} 1120 2370 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1120 2400 0 0 {name=l143 lab=vdd}
T {twice the nmos} 1210 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2560 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2530 0 0 {name=l144 lab=mod_out}
C {devices/lab_pin.sym} 1080 2560 0 1 {name=l145 lab=mod_outb}
C {devices/lab_pin.sym} 1120 2590 0 0 {name=l146 lab=k4}
C {devices/lab_pin.sym} 1120 2560 0 0 {name=l147 lab=vss}
T {keeper, off through its foot while the slave writes} 1210 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2720 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2750 0 0 {name=l148 lab=mod_out}
C {devices/lab_pin.sym} 1080 2720 0 1 {name=l149 lab=mod_outb}
C {devices/lab_pin.sym} 1120 2690 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1120 2720 0 0 {name=l151 lab=vdd}
T {keeper, weak against any nmos write} 1210 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2880 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2850 0 0 {name=l182 lab=k1}
C {devices/lab_pin.sym} 1080 2880 0 1 {name=l183 lab=ck}
C {devices/lab_pin.sym} 1120 2910 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 1120 2880 0 0 {name=l185 lab=vss}
T {master keeper foot, on with ck high, minimum} 1210 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3040 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3010 0 0 {name=l186 lab=k2}
C {devices/lab_pin.sym} 1080 3040 0 1 {name=l187 lab=ckb}
C {devices/lab_pin.sym} 1120 3070 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 1120 3040 0 0 {name=l189 lab=vss}
T {slave keeper foot, on with ck low, minimum} 1210 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3200 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3170 0 0 {name=l190 lab=k3}
C {devices/lab_pin.sym} 1080 3200 0 1 {name=l191 lab=ck}
C {devices/lab_pin.sym} 1120 3230 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 1120 3200 0 0 {name=l193 lab=vss}
T {master keeper foot, on with ck high, minimum} 1210 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3360 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3330 0 0 {name=l194 lab=k4}
C {devices/lab_pin.sym} 1080 3360 0 1 {name=l195 lab=ckb}
C {devices/lab_pin.sym} 1120 3390 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1120 3360 0 0 {name=l197 lab=vss}
T {slave keeper foot, on with ck low, minimum} 1210 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 0 0 0 {name=CW1 value=4.4f m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l152 lab=ckb}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l153 lab=vss}
T {20 um route to four pass gates} 1910 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 160 0 0 {name=CW2 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l154 lab=aq}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l155 lab=vss}
T {14 um route} 1910 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 320 0 0 {name=CW3 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l156 lab=aqb}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l157 lab=vss}
T {14 um route} 1910 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 480 0 0 {name=CW4 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l158 lab=out}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l159 lab=vss}
T {14 um route} 1910 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 640 0 0 {name=CW5 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 610 0 0 {name=l160 lab=q}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l161 lab=vss}
T {14 um route} 1910 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=CW6 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l162 lab=am}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l163 lab=vss}
T {14 um route} 1910 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 960 0 0 {name=CW7 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l164 lab=amb}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l165 lab=vss}
T {14 um route} 1910 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1120 0 0 {name=CW8 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 1090 0 0 {name=l166 lab=mod_out}
C {devices/lab_pin.sym} 1800 1150 0 0 {name=l167 lab=vss}
T {14 um route} 1910 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1280 0 0 {name=CW9 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 1250 0 0 {name=l168 lab=mod_outb}
C {devices/lab_pin.sym} 1800 1310 0 0 {name=l169 lab=vss}
T {14 um route} 1910 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1440 0 0 {name=CW10 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 1410 0 0 {name=l170 lab=dq}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l171 lab=vss}
T {4 um route} 1910 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1600 0 0 {name=CW11 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l172 lab=dm}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l173 lab=vss}
T {4 um route} 1910 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1760 0 0 {name=CW12 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l174 lab=a1}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l175 lab=vss}
T {4 um route} 1910 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1920 0 0 {name=CW13 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 1890 0 0 {name=l176 lab=a2}
C {devices/lab_pin.sym} 1800 1950 0 0 {name=l177 lab=vss}
T {4 um route} 1910 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2080 0 0 {name=CW14 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 2050 0 0 {name=l178 lab=a3}
C {devices/lab_pin.sym} 1800 2110 0 0 {name=l179 lab=vss}
T {4 um route} 1910 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2240 0 0 {name=CW15 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 2210 0 0 {name=l180 lab=a4}
C {devices/lab_pin.sym} 1800 2270 0 0 {name=l181 lab=vss}
T {4 um route} 1910 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2400 0 0 {name=CW16 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l198 lab=k1}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l199 lab=vss}
T {4 um route} 1910 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2560 0 0 {name=CW17 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 2530 0 0 {name=l200 lab=k2}
C {devices/lab_pin.sym} 1800 2590 0 0 {name=l201 lab=vss}
T {4 um route} 1910 2540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2720 0 0 {name=CW18 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 2690 0 0 {name=l202 lab=k3}
C {devices/lab_pin.sym} 1800 2750 0 0 {name=l203 lab=vss}
T {4 um route} 1910 2700 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2880 0 0 {name=CW19 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 2850 0 0 {name=l204 lab=k4}
C {devices/lab_pin.sym} 1800 2910 0 0 {name=l205 lab=vss}
T {4 um route} 1910 2860 0 0 0.2 0.2 {}
