v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: divide-by-2/3, true single-phase clock, with modulus extension input} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=ck}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=p}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=mod_in}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=ext}
C {devices/opin.sym} 0 160 0 0 {name=p4 lab=out}
C {devices/opin.sym} 0 200 0 0 {name=p5 lab=mod_out}
C {devices/opin.sym} 0 240 0 0 {name=p6 lab=mod_outb}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l0 lab=a1}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=q}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vdd}
T {rail end of the stack, q floats} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l4 lab=a2}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=mod_out}
C {devices/lab_pin.sym} 420 130 0 0 {name=l6 lab=a1}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vdd}
T {three-high stack} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l8 lab=a2}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=p}
C {devices/lab_pin.sym} 420 290 0 0 {name=l10 lab=a1}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vdd}
T {three-high stack} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l12 lab=xq}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} 420 450 0 0 {name=l14 lab=a2}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vdd}
T {clocked pull-up, three in series} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l16 lab=xq}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=q}
C {devices/lab_pin.sym} 420 670 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vss}
T {small, slows the hold race with yq} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M6 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l20 lab=xq}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=mod_out}
C {devices/lab_pin.sym} 420 830 0 0 {name=l22 lab=a3}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vss}
T {swallow path, two in series} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M7 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l24 lab=a3}
C {devices/lab_pin.sym} 380 960 0 1 {name=l25 lab=p}
C {devices/lab_pin.sym} 420 990 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l27 lab=vss}
T {swallow path, two in series} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l28 lab=yq}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l29 lab=ck}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l31 lab=vdd}
T {precharge, small load} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l32 lab=yq}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l33 lab=xq}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l34 lab=foot}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l35 lab=vss}
T {fast evaluate ahead of the output stage} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l36 lab=q}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l37 lab=yq}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l39 lab=vdd}
T {drives q fanout of four gates} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M11 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l40 lab=q}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l41 lab=yq}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l42 lab=a4}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l43 lab=vss}
T {kept weaker than the evaluate path} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=M12 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l44 lab=a4}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l45 lab=ck}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l47 lab=vss}
T {kept weaker than the evaluate path} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l48 lab=a6}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l49 lab=q}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l51 lab=vdd}
T {rail end of the stack, q floats} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l52 lab=a5}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l53 lab=mod_in}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l55 lab=vdd}
T {three-high stack} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l56 lab=a6}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l57 lab=ext}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l58 lab=a5}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l59 lab=vdd}
T {three-high stack} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l60 lab=xmb}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l61 lab=ck}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l62 lab=a6}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l63 lab=vdd}
T {clocked pull-up next to the output} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l64 lab=xmb}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l66 lab=a7}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l67 lab=vss}
T {small, slows the hold race with ymb} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=M18 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l68 lab=a7}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l69 lab=mod_in}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l71 lab=vss}
T {two in series} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 0 {name=M19 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l72 lab=a7}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l73 lab=ext}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l75 lab=vss}
T {two in series} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l76 lab=ymb}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l77 lab=ck}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l79 lab=vdd}
T {precharge, small load} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1280 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l80 lab=ymb}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l81 lab=xmb}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l82 lab=foot}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l83 lab=vss}
T {fast evaluate ahead of the output stage} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1440 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l84 lab=mod_outb}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l85 lab=ymb}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l87 lab=vdd}
T {mod_out inverter and the route to the first cell} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=M23 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l88 lab=mod_outb}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l89 lab=ymb}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l90 lab=a8}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l91 lab=vss}
T {kept weaker than the evaluate path} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1760 0 0 {name=M24 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l92 lab=a8}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l93 lab=ck}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l95 lab=vss}
T {kept weaker than the evaluate path} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l96 lab=foot}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l97 lab=ck}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l99 lab=vss}
T {evaluates both precharge stages} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=M26 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l100 lab=out}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l101 lab=q}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l103 lab=vss}
T {next cell clock, about 8 fF} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 320 0 0 {name=M27 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l104 lab=out}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l105 lab=q}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l107 lab=vdd}
T {twice the nmos} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l108 lab=mod_out}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l109 lab=mod_outb}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l111 lab=vss}
T {own swallow gates and the previous cell} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l112 lab=mod_out}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l113 lab=mod_outb}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l115 lab=vdd}
T {twice the nmos} 1910 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=CW1 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l116 lab=xq}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l117 lab=vss}
T {14 um route} 1910 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 960 0 0 {name=CW2 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l118 lab=yq}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l119 lab=vss}
T {14 um route} 1910 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1120 0 0 {name=CW3 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 1090 0 0 {name=l120 lab=q}
C {devices/lab_pin.sym} 1800 1150 0 0 {name=l121 lab=vss}
T {14 um route} 1910 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1280 0 0 {name=CW4 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 1250 0 0 {name=l122 lab=xmb}
C {devices/lab_pin.sym} 1800 1310 0 0 {name=l123 lab=vss}
T {14 um route} 1910 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1440 0 0 {name=CW5 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 1410 0 0 {name=l124 lab=ymb}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l125 lab=vss}
T {14 um route} 1910 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1600 0 0 {name=CW6 value=3.1f m=1}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l126 lab=mod_outb}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l127 lab=vss}
T {14 um route} 1910 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1760 0 0 {name=CW7 value=1.6f m=1}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l128 lab=foot}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l129 lab=vss}
T {4 um route} 1910 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 0 0 0 {name=CW8 value=1.6f m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l130 lab=a1}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l131 lab=vss}
T {4 um route} 2610 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 160 0 0 {name=CW9 value=1.6f m=1}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l132 lab=a2}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l133 lab=vss}
T {4 um route} 2610 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 320 0 0 {name=CW10 value=1.6f m=1}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l134 lab=a3}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l135 lab=vss}
T {4 um route} 2610 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 480 0 0 {name=CW11 value=1.6f m=1}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l136 lab=a4}
C {devices/lab_pin.sym} 2500 510 0 0 {name=l137 lab=vss}
T {4 um route} 2610 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 640 0 0 {name=CW12 value=1.6f m=1}
C {devices/lab_pin.sym} 2500 610 0 0 {name=l138 lab=a5}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l139 lab=vss}
T {4 um route} 2610 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 800 0 0 {name=CW13 value=1.6f m=1}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l140 lab=a6}
C {devices/lab_pin.sym} 2500 830 0 0 {name=l141 lab=vss}
T {4 um route} 2610 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 960 0 0 {name=CW14 value=1.6f m=1}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l142 lab=a7}
C {devices/lab_pin.sym} 2500 990 0 0 {name=l143 lab=vss}
T {4 um route} 2610 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1120 0 0 {name=CW15 value=1.6f m=1}
C {devices/lab_pin.sym} 2500 1090 0 0 {name=l144 lab=a8}
C {devices/lab_pin.sym} 2500 1150 0 0 {name=l145 lab=vss}
T {4 um route} 2610 1100 0 0 0.2 0.2 {}
