v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump, source switched, 54 to 108 uA} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=up}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=upb}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=dnb}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=cp_en}
C {devices/ipin.sym} 0 200 0 0 {name=p5 lab=icp0}
C {devices/ipin.sym} 0 240 0 0 {name=p6 lab=icp1}
C {devices/ipin.sym} 0 280 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=vctrl}
C {devices/iopin.sym} 0 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 400 0 0 {name=p10 lab=vss}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=X1 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l0 lab=cp_en}
C {devices/lab_pin.sym} 440 0 0 0 {name=l1 lab=enb_base}
T {base branch off with cp_en} 510 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 400 160 0 0 {name=X2 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 340 140 0 1 {name=l2 lab=cp_en}
C {devices/lab_pin.sym} 340 180 0 1 {name=l3 lab=icp0}
C {devices/lab_pin.sym} 460 160 0 0 {name=l4 lab=enb_0}
T {trim bit 0 adds 18 uA} 510 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 320 0 0 {name=X3 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 320 0 1 {name=l5 lab=enb_0}
C {devices/lab_pin.sym} 440 320 0 0 {name=l6 lab=en_0}
T {true enable for the nmos side} 510 300 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 400 480 0 0 {name=X4 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 340 460 0 1 {name=l7 lab=cp_en}
C {devices/lab_pin.sym} 340 500 0 1 {name=l8 lab=icp1}
C {devices/lab_pin.sym} 460 480 0 0 {name=l9 lab=enb_1}
T {trim bit 1 adds 36 uA} 510 460 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 640 0 0 {name=X5 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 640 0 1 {name=l10 lab=enb_1}
C {devices/lab_pin.sym} 440 640 0 0 {name=l11 lab=en_1}
T {true enable for the nmos side} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MR1 L=1.0 W=1.8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} 380 800 0 1 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 420 770 0 0 {name=l14 lab=rs1}
C {devices/lab_pin.sym} 420 800 0 0 {name=l15 lab=vdd}
T {five 2 uA fingers, same finger as the sources} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 960 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=5 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l16 lab=rs1}
C {devices/lab_pin.sym} 380 960 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 930 0 0 {name=l18 lab=rs2}
C {devices/lab_pin.sym} 420 960 0 0 {name=l19 lab=vdd}
T {replica of the up switch, hvt as the switch} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1120 0 0 {name=MR3 L=0.15 W=4.0 nf=1 mult=5 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l20 lab=rs2}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l23 lab=vdd}
T {replica of the enable switch} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1280 0 0 {name=CB1 W=29.85 L=29.85 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l25 lab=vdd}
T {3.6 pF MIM bypass, a pmos cap at this bias is barely inverted} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=MR4 L=1.0 W=1.8 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l28 lab=rs3}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l29 lab=vdd}
T {10 uA copy into the nmos diode} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1600 0 0 {name=MR5 L=0.15 W=0.42 nf=1 mult=5 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l30 lab=rs3}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l32 lab=rs4}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l33 lab=vdd}
T {replica switch, matches the reference drop} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1760 0 0 {name=MR6 L=0.15 W=4.0 nf=1 mult=5 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l34 lab=rs4}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l37 lab=vdd}
T {replica enable} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MR7 L=2.25 W=0.56 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l39 lab=nbias}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l40 lab=rs5}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l41 lab=vss}
T {five 2 uA fingers, same finger as the sources} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=MR8 L=0.15 W=0.52 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l42 lab=rs5}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l44 lab=rs6}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l45 lab=vss}
T {replica of the down switch} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MR9 L=0.15 W=0.42 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l46 lab=rs6}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l49 lab=vss}
T {replica of the enable switch} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 480 0 0 {name=CB2 W=29.85 L=29.85 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l51 lab=vss}
T {3.6 pF MIM bypass, the source-switch kick on a MOS cap was 175 mV} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=MU1 L=1.0 W=1.8 nf=1 mult=27 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l52 lab=vctrl}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l54 lab=su1}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l55 lab=vdd}
T {base 54 uA, small gate area to keep the su tail short} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 800 0 0 {name=MU2 L=0.15 W=0.42 nf=1 mult=27 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l56 lab=su1}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l57 lab=upb}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l58 lab=eu1}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l59 lab=vdd}
T {source switch, hvt so the idle pump leaks under 10 nA at ff and 125 C, width sets the short-pulse balance with the down switch} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 960 0 0 {name=MU3 L=0.15 W=4.0 nf=1 mult=27 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l60 lab=eu1}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l61 lab=enb_base}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l63 lab=vdd}
T {static enable, hvt for leakage at 125 C, wide so su recovers within a 0.4 ns pulse} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=MU4 L=1.0 W=1.8 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l64 lab=vctrl}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l65 lab=ibias}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l66 lab=su2}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l67 lab=vdd}
T {trim bit 0, 18 uA} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 1280 0 0 {name=MU5 L=0.15 W=0.42 nf=1 mult=9 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l68 lab=su2}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l69 lab=upb}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l70 lab=eu2}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l71 lab=vdd}
T {source switch} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 1440 0 0 {name=MU6 L=0.15 W=4.0 nf=1 mult=9 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l72 lab=eu2}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l73 lab=enb_0}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l75 lab=vdd}
T {static enable} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=MU7 L=1.0 W=1.8 nf=1 mult=18 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l76 lab=vctrl}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l77 lab=ibias}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l78 lab=su3}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l79 lab=vdd}
T {trim bit 1, 36 uA} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 1760 0 0 {name=MU8 L=0.15 W=0.42 nf=1 mult=18 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1790 0 0 {name=l80 lab=su3}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l81 lab=upb}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l82 lab=eu3}
C {devices/lab_pin.sym} 1120 1760 0 0 {name=l83 lab=vdd}
T {source switch} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=MU9 L=0.15 W=4.0 nf=1 mult=18 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l84 lab=eu3}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l85 lab=enb_1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l87 lab=vdd}
T {static enable} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MD1 L=2.25 W=0.56 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l88 lab=vctrl}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l89 lab=nbias}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l90 lab=sd1}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l91 lab=vss}
T {base 54 uA, area sets the sd tail to match the up side} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MD2 L=0.15 W=0.52 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l92 lab=sd1}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l93 lab=dn}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l94 lab=ed1}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l95 lab=vss}
T {source switch, one finger per 2 uA, 0.52 um balances the hvt up switch on an aligned comparison} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l96 lab=ed1}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l97 lab=cp_en}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l99 lab=vss}
T {static enable} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MD4 L=2.25 W=0.56 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l100 lab=vctrl}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l101 lab=nbias}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l102 lab=sd2}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l103 lab=vss}
T {trim bit 0, 18 uA} 1910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MD5 L=0.15 W=0.52 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l104 lab=sd2}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l105 lab=dn}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l106 lab=ed2}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l107 lab=vss}
T {source switch} 1910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MD6 L=0.15 W=0.42 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l108 lab=ed2}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l109 lab=en_0}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l111 lab=vss}
T {static enable} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MD7 L=2.25 W=0.56 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l112 lab=vctrl}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l113 lab=nbias}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l114 lab=sd3}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l115 lab=vss}
T {trim bit 1, 36 uA} 1910 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=MD8 L=0.15 W=0.52 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l116 lab=sd3}
C {devices/lab_pin.sym} 1780 1280 0 1 {name=l117 lab=dn}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l118 lab=ed3}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l119 lab=vss}
T {source switch} 1910 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1440 0 0 {name=MD9 L=0.15 W=0.42 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l120 lab=ed3}
C {devices/lab_pin.sym} 1780 1440 0 1 {name=l121 lab=en_1}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l123 lab=vss}
T {static enable} 1910 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MG1 L=0.15 W=0.47 nf=1 mult=41 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1780 1600 0 1 {name=l125 lab=up}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l127 lab=vss}
T {gate load on up, nfet like the down switches so up and dn rise alike, 33 fF with the nands} 1910 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=MG2 L=0.15 W=0.42 nf=1 mult=45 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 1780 1760 0 1 {name=l129 lab=dnb}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l131 lab=vss}
T {gate load on dnb, with the nors about 33 fF like every pump input} 1910 1740 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 2500 0 0 0 {name=X21 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 2440 -20 0 1 {name=l132 lab=up}
C {devices/lab_pin.sym} 2440 20 0 1 {name=l133 lab=cp_en}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l134 lab=xu1}
T {base group phase, falls with up} 2610 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2500 160 0 0 {name=X22 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 2440 140 0 1 {name=l135 lab=up}
C {devices/lab_pin.sym} 2440 180 0 1 {name=l136 lab=en_0}
C {devices/lab_pin.sym} 2560 160 0 0 {name=l137 lab=xu2}
T {trim bit 0 group phase} 2610 140 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 2500 320 0 0 {name=X23 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 2440 300 0 1 {name=l138 lab=up}
C {devices/lab_pin.sym} 2440 340 0 1 {name=l139 lab=en_1}
C {devices/lab_pin.sym} 2560 320 0 0 {name=l140 lab=xu3}
T {trim bit 1 group phase} 2610 300 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 2500 480 0 0 {name=X24 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 2440 460 0 1 {name=l141 lab=dnb}
C {devices/lab_pin.sym} 2440 500 0 1 {name=l142 lab=enb_base}
C {devices/lab_pin.sym} 2560 480 0 0 {name=l143 lab=xd1}
T {base group phase, rises with dn} 2610 460 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2500 640 0 0 {name=X25 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 2440 620 0 1 {name=l144 lab=dnb}
C {devices/lab_pin.sym} 2440 660 0 1 {name=l145 lab=enb_0}
C {devices/lab_pin.sym} 2560 640 0 0 {name=l146 lab=xd2}
T {trim bit 0 group phase} 2610 620 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_2.sym} 2500 800 0 0 {name=X26 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 2440 780 0 1 {name=l147 lab=dnb}
C {devices/lab_pin.sym} 2440 820 0 1 {name=l148 lab=enb_1}
C {devices/lab_pin.sym} 2560 800 0 0 {name=l149 lab=xd3}
T {trim bit 1 group phase} 2610 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 960 0 0 {name=MK1 L=1.5 W=0.55 nf=1 mult=27 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 990 0 0 {name=l150 lab=xu1}
C {devices/lab_pin.sym} 2480 960 0 1 {name=l151 lab=ibias}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l152 lab=xu1}
C {devices/lab_pin.sym} 2520 960 0 0 {name=l153 lab=vdd}
T {one per source finger, sized on the 1 to 2 ns pulse gain} 2610 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1120 0 0 {name=MK2 L=1.5 W=0.55 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1150 0 0 {name=l154 lab=xu2}
C {devices/lab_pin.sym} 2480 1120 0 1 {name=l155 lab=ibias}
C {devices/lab_pin.sym} 2520 1090 0 0 {name=l156 lab=xu2}
C {devices/lab_pin.sym} 2520 1120 0 0 {name=l157 lab=vdd}
T {one per source finger} 2610 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1280 0 0 {name=MK3 L=1.5 W=0.55 nf=1 mult=18 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1310 0 0 {name=l158 lab=xu3}
C {devices/lab_pin.sym} 2480 1280 0 1 {name=l159 lab=ibias}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l160 lab=xu3}
C {devices/lab_pin.sym} 2520 1280 0 0 {name=l161 lab=vdd}
T {one per source finger} 2610 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1440 0 0 {name=MK4 L=1.32 W=0.42 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1410 0 0 {name=l162 lab=xd1}
C {devices/lab_pin.sym} 2480 1440 0 1 {name=l163 lab=nbias}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l164 lab=xd1}
C {devices/lab_pin.sym} 2520 1440 0 0 {name=l165 lab=vss}
T {one per source finger, sized on the 1 to 2 ns pulse gain} 2610 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1600 0 0 {name=MK5 L=1.32 W=0.42 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1570 0 0 {name=l166 lab=xd2}
C {devices/lab_pin.sym} 2480 1600 0 1 {name=l167 lab=nbias}
C {devices/lab_pin.sym} 2520 1630 0 0 {name=l168 lab=xd2}
C {devices/lab_pin.sym} 2520 1600 0 0 {name=l169 lab=vss}
T {one per source finger} 2610 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1760 0 0 {name=MK6 L=1.32 W=0.42 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1730 0 0 {name=l170 lab=xd3}
C {devices/lab_pin.sym} 2480 1760 0 1 {name=l171 lab=nbias}
C {devices/lab_pin.sym} 2520 1790 0 0 {name=l172 lab=xd3}
C {devices/lab_pin.sym} 2520 1760 0 0 {name=l173 lab=vss}
T {one per source finger} 2610 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 0 0 0 {name=CW1 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l174 lab=enb_base}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l175 lab=vss}
T {150 um half-perimeter route} 3310 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 160 0 0 {name=CW2 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l176 lab=enb_0}
C {devices/lab_pin.sym} 3200 190 0 0 {name=l177 lab=vss}
T {150 um half-perimeter route} 3310 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 320 0 0 {name=CW3 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l178 lab=en_0}
C {devices/lab_pin.sym} 3200 350 0 0 {name=l179 lab=vss}
T {150 um half-perimeter route} 3310 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 480 0 0 {name=CW4 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 450 0 0 {name=l180 lab=enb_1}
C {devices/lab_pin.sym} 3200 510 0 0 {name=l181 lab=vss}
T {150 um half-perimeter route} 3310 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 640 0 0 {name=CW5 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 610 0 0 {name=l182 lab=en_1}
C {devices/lab_pin.sym} 3200 670 0 0 {name=l183 lab=vss}
T {150 um half-perimeter route} 3310 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 800 0 0 {name=CW6 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 770 0 0 {name=l184 lab=nbias}
C {devices/lab_pin.sym} 3200 830 0 0 {name=l185 lab=vss}
T {150 um half-perimeter route} 3310 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 960 0 0 {name=CW25 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 930 0 0 {name=l186 lab=xu1}
C {devices/lab_pin.sym} 3200 990 0 0 {name=l187 lab=vss}
T {150 um half-perimeter route} 3310 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1120 0 0 {name=CW26 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 1090 0 0 {name=l188 lab=xu2}
C {devices/lab_pin.sym} 3200 1150 0 0 {name=l189 lab=vss}
T {150 um half-perimeter route} 3310 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1280 0 0 {name=CW27 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 1250 0 0 {name=l190 lab=xu3}
C {devices/lab_pin.sym} 3200 1310 0 0 {name=l191 lab=vss}
T {150 um half-perimeter route} 3310 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1440 0 0 {name=CW28 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 1410 0 0 {name=l192 lab=xd1}
C {devices/lab_pin.sym} 3200 1470 0 0 {name=l193 lab=vss}
T {150 um half-perimeter route} 3310 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1600 0 0 {name=CW29 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 1570 0 0 {name=l194 lab=xd2}
C {devices/lab_pin.sym} 3200 1630 0 0 {name=l195 lab=vss}
T {150 um half-perimeter route} 3310 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1760 0 0 {name=CW30 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 1730 0 0 {name=l196 lab=xd3}
C {devices/lab_pin.sym} 3200 1790 0 0 {name=l197 lab=vss}
T {150 um half-perimeter route} 3310 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 0 0 0 {name=CW7 value=1f m=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l198 lab=rs1}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l199 lab=vss}
T {shared diffusion, no route} 4010 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 160 0 0 {name=CW8 value=1f m=1}
C {devices/lab_pin.sym} 3900 130 0 0 {name=l200 lab=rs2}
C {devices/lab_pin.sym} 3900 190 0 0 {name=l201 lab=vss}
T {shared diffusion, no route} 4010 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 320 0 0 {name=CW9 value=1f m=1}
C {devices/lab_pin.sym} 3900 290 0 0 {name=l202 lab=rs3}
C {devices/lab_pin.sym} 3900 350 0 0 {name=l203 lab=vss}
T {shared diffusion, no route} 4010 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 480 0 0 {name=CW10 value=1f m=1}
C {devices/lab_pin.sym} 3900 450 0 0 {name=l204 lab=rs4}
C {devices/lab_pin.sym} 3900 510 0 0 {name=l205 lab=vss}
T {shared diffusion, no route} 4010 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 640 0 0 {name=CW11 value=1f m=1}
C {devices/lab_pin.sym} 3900 610 0 0 {name=l206 lab=rs5}
C {devices/lab_pin.sym} 3900 670 0 0 {name=l207 lab=vss}
T {shared diffusion, no route} 4010 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 800 0 0 {name=CW12 value=1f m=1}
C {devices/lab_pin.sym} 3900 770 0 0 {name=l208 lab=rs6}
C {devices/lab_pin.sym} 3900 830 0 0 {name=l209 lab=vss}
T {shared diffusion, no route} 4010 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 960 0 0 {name=CW13 value=1f m=1}
C {devices/lab_pin.sym} 3900 930 0 0 {name=l210 lab=su1}
C {devices/lab_pin.sym} 3900 990 0 0 {name=l211 lab=vss}
T {shared diffusion, no route} 4010 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1120 0 0 {name=CW14 value=1f m=1}
C {devices/lab_pin.sym} 3900 1090 0 0 {name=l212 lab=eu1}
C {devices/lab_pin.sym} 3900 1150 0 0 {name=l213 lab=vss}
T {shared diffusion, no route} 4010 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1280 0 0 {name=CW15 value=1f m=1}
C {devices/lab_pin.sym} 3900 1250 0 0 {name=l214 lab=su2}
C {devices/lab_pin.sym} 3900 1310 0 0 {name=l215 lab=vss}
T {shared diffusion, no route} 4010 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1440 0 0 {name=CW16 value=1f m=1}
C {devices/lab_pin.sym} 3900 1410 0 0 {name=l216 lab=eu2}
C {devices/lab_pin.sym} 3900 1470 0 0 {name=l217 lab=vss}
T {shared diffusion, no route} 4010 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1600 0 0 {name=CW17 value=1f m=1}
C {devices/lab_pin.sym} 3900 1570 0 0 {name=l218 lab=su3}
C {devices/lab_pin.sym} 3900 1630 0 0 {name=l219 lab=vss}
T {shared diffusion, no route} 4010 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1760 0 0 {name=CW18 value=1f m=1}
C {devices/lab_pin.sym} 3900 1730 0 0 {name=l220 lab=eu3}
C {devices/lab_pin.sym} 3900 1790 0 0 {name=l221 lab=vss}
T {shared diffusion, no route} 4010 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 0 0 0 {name=CW19 value=1f m=1}
C {devices/lab_pin.sym} 4600 -30 0 0 {name=l222 lab=sd1}
C {devices/lab_pin.sym} 4600 30 0 0 {name=l223 lab=vss}
T {shared diffusion, no route} 4710 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 160 0 0 {name=CW20 value=1f m=1}
C {devices/lab_pin.sym} 4600 130 0 0 {name=l224 lab=ed1}
C {devices/lab_pin.sym} 4600 190 0 0 {name=l225 lab=vss}
T {shared diffusion, no route} 4710 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 320 0 0 {name=CW21 value=1f m=1}
C {devices/lab_pin.sym} 4600 290 0 0 {name=l226 lab=sd2}
C {devices/lab_pin.sym} 4600 350 0 0 {name=l227 lab=vss}
T {shared diffusion, no route} 4710 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 480 0 0 {name=CW22 value=1f m=1}
C {devices/lab_pin.sym} 4600 450 0 0 {name=l228 lab=ed2}
C {devices/lab_pin.sym} 4600 510 0 0 {name=l229 lab=vss}
T {shared diffusion, no route} 4710 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 640 0 0 {name=CW23 value=1f m=1}
C {devices/lab_pin.sym} 4600 610 0 0 {name=l230 lab=sd3}
C {devices/lab_pin.sym} 4600 670 0 0 {name=l231 lab=vss}
T {shared diffusion, no route} 4710 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 800 0 0 {name=CW24 value=1f m=1}
C {devices/lab_pin.sym} 4600 770 0 0 {name=l232 lab=ed3}
C {devices/lab_pin.sym} 4600 830 0 0 {name=l233 lab=vss}
T {shared diffusion, no route} 4710 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1120 0 0 {name=MG4 L=0.15 W=0.5 nf=1 mult=22 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 1090 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 4580 1120 0 1 {name=l239 lab=upb}
C {devices/lab_pin.sym} 4620 1150 0 0 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 4620 1120 0 0 {name=l241 lab=vdd}
T {brings upb to 33 fF like the other pump inputs} 4710 1100 0 0 0.2 0.2 {}
