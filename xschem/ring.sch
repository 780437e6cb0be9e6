v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: three-stage pseudo-differential ring, fed at vtop} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=vtop}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=p1}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=n1}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=p2}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=n2}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=p3}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=n3}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l0 lab=p2}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=p1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vss}
T {stage 1 p, short L for the top band at ss_hot} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 160 0 0 {name=MP1 L=0.35 W=26 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l4 lab=p2}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=p1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l6 lab=vtop}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vtop}
T {stage 1 p pull-up, lvt for a 0.9 V supply} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 320 0 0 {name=MN2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l8 lab=p3}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=p2}
C {devices/lab_pin.sym} 420 350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vss}
T {stage 2 p} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=MP2 L=0.35 W=26 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l12 lab=p3}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=p2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l14 lab=vtop}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vtop}
T {stage 2 p pull-up} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 640 0 0 {name=MN3 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l16 lab=p1}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=p3}
C {devices/lab_pin.sym} 420 670 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vss}
T {stage 3 p} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MP3 L=0.35 W=26 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l20 lab=p1}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=p3}
C {devices/lab_pin.sym} 420 770 0 0 {name=l22 lab=vtop}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vtop}
T {stage 3 p pull-up} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 960 0 0 {name=MN4 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l24 lab=n2}
C {devices/lab_pin.sym} 380 960 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 420 990 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l27 lab=vss}
T {stage 1 n} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1120 0 0 {name=MP4 L=0.35 W=26 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l28 lab=n2}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l29 lab=n1}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l30 lab=vtop}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l31 lab=vtop}
T {stage 1 n pull-up} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1280 0 0 {name=MN5 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l32 lab=n3}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l33 lab=n2}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l35 lab=vss}
T {stage 2 n} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1440 0 0 {name=MP5 L=0.35 W=26 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l36 lab=n3}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l37 lab=n2}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l38 lab=vtop}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l39 lab=vtop}
T {stage 2 n pull-up} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MN6 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l40 lab=n1}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l41 lab=n3}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l43 lab=vss}
T {stage 3 n} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1760 0 0 {name=MP6 L=0.35 W=26 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l44 lab=n1}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l45 lab=n3}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l46 lab=vtop}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l47 lab=vtop}
T {stage 3 n pull-up} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l48 lab=n1}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l49 lab=p1}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l51 lab=vss}
T {latch 1, a third of the stage} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 160 0 0 {name=MP7 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l52 lab=n1}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l53 lab=p1}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l54 lab=vtop}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l55 lab=vtop}
T {latch 1} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=MN8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l56 lab=p1}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l57 lab=n1}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l59 lab=vss}
T {latch 1} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 480 0 0 {name=MP8 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l60 lab=p1}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l61 lab=n1}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l62 lab=vtop}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l63 lab=vtop}
T {latch 1} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 640 0 0 {name=MN9 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l64 lab=n2}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l65 lab=p2}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l67 lab=vss}
T {latch 2} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 800 0 0 {name=MP9 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l68 lab=n2}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l69 lab=p2}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l70 lab=vtop}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l71 lab=vtop}
T {latch 2} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 960 0 0 {name=MN10 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l72 lab=p2}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l73 lab=n2}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l75 lab=vss}
T {latch 2} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1120 0 0 {name=MP10 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l76 lab=p2}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l77 lab=n2}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l78 lab=vtop}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l79 lab=vtop}
T {latch 2} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1280 0 0 {name=MN11 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l80 lab=n3}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l81 lab=p3}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l83 lab=vss}
T {latch 3} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1440 0 0 {name=MP11 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l84 lab=n3}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l85 lab=p3}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l86 lab=vtop}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l87 lab=vtop}
T {latch 3} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1600 0 0 {name=MN12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l88 lab=p3}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l89 lab=n3}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l91 lab=vss}
T {latch 3} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1760 0 0 {name=MP12 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l92 lab=p3}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l93 lab=n3}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l94 lab=vtop}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l95 lab=vtop}
T {latch 3} 1210 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 0 0 0 {name=CW1 value=4.8f m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l96 lab=p1}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l97 lab=vss}
T {wire, 25 um half-perimeter} 1910 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 160 0 0 {name=CW2 value=4.8f m=1}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l98 lab=n1}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l99 lab=vss}
T {wire} 1910 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 320 0 0 {name=CW3 value=4.8f m=1}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l100 lab=p2}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l101 lab=vss}
T {wire} 1910 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 480 0 0 {name=CW4 value=4.8f m=1}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l102 lab=n2}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l103 lab=vss}
T {wire} 1910 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 640 0 0 {name=CW5 value=4.8f m=1}
C {devices/lab_pin.sym} 1800 610 0 0 {name=l104 lab=p3}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l105 lab=vss}
T {wire} 1910 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=CW6 value=4.8f m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l106 lab=n3}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l107 lab=vss}
T {wire} 1910 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 960 0 0 {name=CW7 value=4.8f m=1}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l108 lab=vtop}
C {devices/lab_pin.sym} 1800 990 0 0 {name=l109 lab=vss}
T {wire} 1910 940 0 0 0.2 0.2 {}
