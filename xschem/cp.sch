v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump, current steering into a held dump node, 54 to 108 uA} 0 -160 0 0 0.4 0.4 {}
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
T {base group off with cp_en} 510 -20 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 960 0 0 {name=MR2 L=0.15 W=4.0 nf=1 mult=5 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l16 lab=rs1}
C {devices/lab_pin.sym} 380 960 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 930 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 960 0 0 {name=l19 lab=vdd}
T {replica of the enable switch} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1120 0 0 {name=CB1 W=29.85 L=29.85 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l21 lab=vdd}
T {3.6 pF MIM bypass, holds ibias against supply and gate noise} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1280 0 0 {name=MR3 L=1.0 W=1.8 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l24 lab=rs2}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l25 lab=vdd}
T {twenty fingers, 40 uA into the nmos diode, so the down side's reference matches like its sources} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1440 0 0 {name=MR4 L=0.15 W=4.0 nf=1 mult=20 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l26 lab=rs2}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l29 lab=vdd}
T {replica enable, twenty fingers like MR3} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MR5 L=2.25 W=0.56 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l32 lab=rs3}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l33 lab=vss}
T {twenty 2 uA fingers, same finger as the sources, for matching} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MR6 L=0.15 W=0.42 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l34 lab=rs3}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l37 lab=vss}
T {replica of the enable switch, twenty fingers like MR5} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1920 0 0 {name=CB2 W=29.85 L=29.85 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1890 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 400 1950 0 0 {name=l39 lab=vss}
T {3.6 pF MIM bypass} 510 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MU1 L=1.0 W=1.8 nf=1 mult=27 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l40 lab=cu}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l42 lab=eu1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l43 lab=vdd}
T {base 54 uA, always on while enabled} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 160 0 0 {name=MU2 L=0.15 W=4.0 nf=1 mult=27 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l44 lab=eu1}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l45 lab=enb_base}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l47 lab=vdd}
T {static enable, hvt so a disabled pump leaks under 10 nA at 125 C} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=MU3 L=1.0 W=1.8 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l48 lab=cu}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l49 lab=ibias}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l50 lab=eu2}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l51 lab=vdd}
T {trim bit 0, 18 uA} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 480 0 0 {name=MU4 L=0.15 W=4.0 nf=1 mult=9 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l52 lab=eu2}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l53 lab=enb_0}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l55 lab=vdd}
T {static enable} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=MU5 L=1.0 W=1.8 nf=1 mult=18 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l56 lab=cu}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l57 lab=ibias}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l58 lab=eu3}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l59 lab=vdd}
T {trim bit 1, 36 uA} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 800 0 0 {name=MU6 L=0.15 W=4.0 nf=1 mult=18 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l60 lab=eu3}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l61 lab=enb_1}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l63 lab=vdd}
T {static enable} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 960 0 0 {name=MU7 L=0.15 W=2.0 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l64 lab=vctrl}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l65 lab=upb}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l66 lab=cu}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l67 lab=vdd}
T {steers the up current into vctrl, four fingers; sixteen doubled the aligned charge and its spread} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=MU8 L=0.15 W=2.0 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l68 lab=vdump}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l69 lab=up}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l70 lab=cu}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l71 lab=vdd}
T {dump side, same as the output side so cu does not move} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MD1 L=2.25 W=0.56 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l72 lab=cd}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l74 lab=ed1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l75 lab=vss}
T {base 54 uA, always on while enabled} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l76 lab=ed1}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l77 lab=cp_en}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l79 lab=vss}
T {static enable} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MD3 L=2.25 W=0.56 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l80 lab=cd}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l81 lab=nbias}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l82 lab=ed2}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l83 lab=vss}
T {trim bit 0, 18 uA} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l84 lab=ed2}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l85 lab=en_0}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l87 lab=vss}
T {static enable} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MD5 L=2.25 W=0.56 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l88 lab=cd}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l89 lab=nbias}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l90 lab=ed3}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l91 lab=vss}
T {trim bit 1, 36 uA} 1910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MD6 L=0.15 W=0.42 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l92 lab=ed3}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l93 lab=en_1}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l95 lab=vss}
T {static enable} 1910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MD7 L=0.15 W=1.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l96 lab=vctrl}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l97 lab=dn_late}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l98 lab=cd}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l99 lab=vss}
T {steers the down current from vctrl, four fingers like MU7} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MD8 L=0.15 W=1.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l100 lab=vdump}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l101 lab=dnb_late}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l102 lab=cd}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l103 lab=vss}
T {dump side, same as the output side} 1910 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=MA1 L=1.0 W=4.0 nf=1 mult=24 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l104 lab=da}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l105 lab=vctrl}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l106 lab=tail}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l107 lab=vss}
T {nmos half of the follower, which holds the dump node from about 0.9 V up to 1.35 V} 2610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 160 0 0 {name=MA2 L=1.0 W=4.0 nf=1 mult=24 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l108 lab=vdump}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l109 lab=vdump}
C {devices/lab_pin.sym} 2520 190 0 0 {name=l110 lab=tail}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l111 lab=vss}
T {feedback input, same as MA1} 2610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 320 0 0 {name=MA3 L=1.0 W=2.0 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 350 0 0 {name=l112 lab=da}
C {devices/lab_pin.sym} 2480 320 0 1 {name=l113 lab=da}
C {devices/lab_pin.sym} 2520 290 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2520 320 0 0 {name=l115 lab=vdd}
T {mirror load, lvt, fingers scaled with the tail so each carries 5 uA as before} 2610 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 480 0 0 {name=MA4 L=1.0 W=2.0 nf=1 mult=12 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 510 0 0 {name=l116 lab=vdump}
C {devices/lab_pin.sym} 2480 480 0 1 {name=l117 lab=da}
C {devices/lab_pin.sym} 2520 450 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2520 480 0 0 {name=l119 lab=vdd}
T {mirror load} 2610 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 640 0 0 {name=MA5 L=2.25 W=0.56 nf=1 mult=60 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l120 lab=tail}
C {devices/lab_pin.sym} 2480 640 0 1 {name=l121 lab=nbias}
C {devices/lab_pin.sym} 2520 670 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2520 640 0 0 {name=l123 lab=vss}
T {120 uA tail, above the 108 uA of code 3, so one half alone can carry the whole pump current} 2610 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=CD W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l124 lab=vdump}
C {devices/lab_pin.sym} 2500 830 0 0 {name=l125 lab=vss}
T {0.2 pF, damps the follower against the switch kicks and still lets it slew} 2610 780 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2500 960 0 0 {name=X6 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 2460 960 0 1 {name=l166 lab=dnb}
C {devices/lab_pin.sym} 2540 960 0 0 {name=l167 lab=dn_late}
T {the pfd's complements lead on the set edge, so the nmos pair takes both gates one inverter late to make before break like the pmos pair} 2610 940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2500 1120 0 0 {name=X7 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 2460 1120 0 1 {name=l168 lab=dn}
C {devices/lab_pin.sym} 2540 1120 0 0 {name=l169 lab=dnb_late}
T {matched to X6, input load like a pmos switch gate} 2610 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 0 0 0 {name=CW1 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l126 lab=enb_base}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l127 lab=vss}
T {150 um half-perimeter route} 3310 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 160 0 0 {name=CW2 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l128 lab=enb_0}
C {devices/lab_pin.sym} 3200 190 0 0 {name=l129 lab=vss}
T {150 um half-perimeter route} 3310 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 320 0 0 {name=CW3 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l130 lab=en_0}
C {devices/lab_pin.sym} 3200 350 0 0 {name=l131 lab=vss}
T {150 um half-perimeter route} 3310 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 480 0 0 {name=CW4 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 450 0 0 {name=l132 lab=enb_1}
C {devices/lab_pin.sym} 3200 510 0 0 {name=l133 lab=vss}
T {150 um half-perimeter route} 3310 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 640 0 0 {name=CW5 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 610 0 0 {name=l134 lab=en_1}
C {devices/lab_pin.sym} 3200 670 0 0 {name=l135 lab=vss}
T {150 um half-perimeter route} 3310 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 800 0 0 {name=CW6 value=23.5f m=1}
C {devices/lab_pin.sym} 3200 770 0 0 {name=l136 lab=nbias}
C {devices/lab_pin.sym} 3200 830 0 0 {name=l137 lab=vss}
T {150 um half-perimeter route} 3310 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 960 0 0 {name=CW7 value=8f m=1}
C {devices/lab_pin.sym} 3200 930 0 0 {name=l138 lab=cu}
C {devices/lab_pin.sym} 3200 990 0 0 {name=l139 lab=vss}
T {50 um along the up source drains} 3310 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1120 0 0 {name=CW8 value=8f m=1}
C {devices/lab_pin.sym} 3200 1090 0 0 {name=l140 lab=cd}
C {devices/lab_pin.sym} 3200 1150 0 0 {name=l141 lab=vss}
T {50 um along the down source drains} 3310 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1280 0 0 {name=CW9 value=10f m=1}
C {devices/lab_pin.sym} 3200 1250 0 0 {name=l142 lab=vdump}
C {devices/lab_pin.sym} 3200 1310 0 0 {name=l143 lab=vss}
T {60 um from the switches to the follower} 3310 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 0 0 0 {name=CW10 value=1f m=1}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l144 lab=rs1}
C {devices/lab_pin.sym} 3900 30 0 0 {name=l145 lab=vss}
T {shared diffusion, no route} 4010 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 160 0 0 {name=CW11 value=1f m=1}
C {devices/lab_pin.sym} 3900 130 0 0 {name=l146 lab=rs2}
C {devices/lab_pin.sym} 3900 190 0 0 {name=l147 lab=vss}
T {shared diffusion, no route} 4010 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 320 0 0 {name=CW12 value=1f m=1}
C {devices/lab_pin.sym} 3900 290 0 0 {name=l148 lab=rs3}
C {devices/lab_pin.sym} 3900 350 0 0 {name=l149 lab=vss}
T {shared diffusion, no route} 4010 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 480 0 0 {name=CW13 value=1f m=1}
C {devices/lab_pin.sym} 3900 450 0 0 {name=l150 lab=eu1}
C {devices/lab_pin.sym} 3900 510 0 0 {name=l151 lab=vss}
T {shared diffusion, no route} 4010 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 640 0 0 {name=CW14 value=1f m=1}
C {devices/lab_pin.sym} 3900 610 0 0 {name=l152 lab=eu2}
C {devices/lab_pin.sym} 3900 670 0 0 {name=l153 lab=vss}
T {shared diffusion, no route} 4010 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 800 0 0 {name=CW15 value=1f m=1}
C {devices/lab_pin.sym} 3900 770 0 0 {name=l154 lab=eu3}
C {devices/lab_pin.sym} 3900 830 0 0 {name=l155 lab=vss}
T {shared diffusion, no route} 4010 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 960 0 0 {name=CW16 value=1f m=1}
C {devices/lab_pin.sym} 3900 930 0 0 {name=l156 lab=ed1}
C {devices/lab_pin.sym} 3900 990 0 0 {name=l157 lab=vss}
T {shared diffusion, no route} 4010 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1120 0 0 {name=CW17 value=1f m=1}
C {devices/lab_pin.sym} 3900 1090 0 0 {name=l158 lab=ed2}
C {devices/lab_pin.sym} 3900 1150 0 0 {name=l159 lab=vss}
T {shared diffusion, no route} 4010 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1280 0 0 {name=CW18 value=1f m=1}
C {devices/lab_pin.sym} 3900 1250 0 0 {name=l160 lab=ed3}
C {devices/lab_pin.sym} 3900 1310 0 0 {name=l161 lab=vss}
T {shared diffusion, no route} 4010 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1440 0 0 {name=CW19 value=1f m=1}
C {devices/lab_pin.sym} 3900 1410 0 0 {name=l162 lab=tail}
C {devices/lab_pin.sym} 3900 1470 0 0 {name=l163 lab=vss}
T {shared diffusion, no route} 4010 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 1600 0 0 {name=CW20 value=2f m=1}
C {devices/lab_pin.sym} 3900 1570 0 0 {name=l164 lab=da}
C {devices/lab_pin.sym} 3900 1630 0 0 {name=l165 lab=vss}
T {mirror gate route} 4010 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 0 0 0 {name=MB1 L=1.0 W=4.0 nf=1 mult=24 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 30 0 0 {name=l170 lab=db}
C {devices/lab_pin.sym} 4580 0 0 1 {name=l171 lab=vctrl}
C {devices/lab_pin.sym} 4620 -30 0 0 {name=l172 lab=tailp}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l173 lab=tailp}
T {pmos half of the follower, which holds the dump node from 0.45 V up to about 0.9 V, in its own well at tailp} 4710 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 160 0 0 {name=MB2 L=1.0 W=4.0 nf=1 mult=24 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 190 0 0 {name=l174 lab=vdump}
C {devices/lab_pin.sym} 4580 160 0 1 {name=l175 lab=vdump}
C {devices/lab_pin.sym} 4620 130 0 0 {name=l176 lab=tailp}
C {devices/lab_pin.sym} 4620 160 0 0 {name=l177 lab=tailp}
T {feedback input, same as MB1} 4710 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 320 0 0 {name=MB3 L=1.0 W=2.0 nf=1 mult=12 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 290 0 0 {name=l178 lab=db}
C {devices/lab_pin.sym} 4580 320 0 1 {name=l179 lab=db}
C {devices/lab_pin.sym} 4620 350 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 4620 320 0 0 {name=l181 lab=vss}
T {mirror load, lvt so MB4 stays saturated with the dump node at 0.45 V} 4710 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 480 0 0 {name=MB4 L=1.0 W=2.0 nf=1 mult=12 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 450 0 0 {name=l182 lab=vdump}
C {devices/lab_pin.sym} 4580 480 0 1 {name=l183 lab=db}
C {devices/lab_pin.sym} 4620 510 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 4620 480 0 0 {name=l185 lab=vss}
T {mirror output} 4710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 640 0 0 {name=MB5 L=1.0 W=1.8 nf=1 mult=60 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 670 0 0 {name=l186 lab=tailp}
C {devices/lab_pin.sym} 4580 640 0 1 {name=l187 lab=ibias}
C {devices/lab_pin.sym} 4620 610 0 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 4620 640 0 0 {name=l189 lab=vdd}
T {120 uA tail from ibias, sixty source fingers} 4710 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 800 0 0 {name=CW21 value=1f m=1}
C {devices/lab_pin.sym} 4600 770 0 0 {name=l190 lab=tailp}
C {devices/lab_pin.sym} 4600 830 0 0 {name=l191 lab=vss}
T {shared diffusion, no route} 4710 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 960 0 0 {name=CW22 value=2f m=1}
C {devices/lab_pin.sym} 4600 930 0 0 {name=l192 lab=db}
C {devices/lab_pin.sym} 4600 990 0 0 {name=l193 lab=vss}
T {mirror gate route} 4710 940 0 0 0.2 0.2 {}
