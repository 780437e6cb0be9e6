v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: supply-independent reference, bias sinks and window references} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=pd}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=ibias_vco}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=ibias_cp}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=ibias_winc}
C {devices/opin.sym} 0 160 0 0 {name=p4 lab=vmid}
C {devices/opin.sym} 0 200 0 0 {name=p5 lab=vwl}
C {devices/opin.sym} 0 240 0 0 {name=p6 lab=vwh}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 320 0 0 {name=p8 lab=vss}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 320 0 0 {name=MP2 L=8 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l8 lab=ca}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=ca}
C {devices/lab_pin.sym} 420 290 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vdd}
T {core mirror diode, lvt so MN2 keeps its drain at 1.71 V; L = 8 um for supply rejection} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=MP1 L=8 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l12 lab=cb}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=ca}
C {devices/lab_pin.sym} 420 450 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vdd}
T {core mirror, 10 uA into MN1} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MN1 L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l16 lab=cb}
C {devices/lab_pin.sym} 380 640 0 1 {name=l17 lab=cb}
C {devices/lab_pin.sym} 420 670 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l19 lab=vss}
T {regular Vt, strongly inverted: its overdrive adds +24% from -40 to 125 C against the ring's fall} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MN2 L=4 W=20 nf=2 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l20 lab=ca}
C {devices/lab_pin.sym} 380 800 0 1 {name=l21 lab=cb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l22 lab=cs}
C {devices/lab_pin.sym} 420 800 0 0 {name=l23 lab=vss}
T {lvt, weakly inverted: RS takes the Vt step to MN1, not vdd} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 960 0 0 {name=RS L=34 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 400 990 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 400 930 0 0 {name=l25 lab=cs}
C {devices/lab_pin.sym} 380 960 0 1 {name=l26 lab=vss}
T {32 kohm, sets 10 uA at tt} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1120 0 0 {name=MP3 L=8 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l27 lab=nr}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l28 lab=ca}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l30 lab=vdd}
T {copies the reference into the sink diode} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1280 0 0 {name=SP L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l31 lab=su}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l32 lab=pd}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l34 lab=vdd}
T {start-up pull-up, a few tenths of a uA, off in power-down} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=SN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l35 lab=su}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l36 lab=cb}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l38 lab=vss}
T {regular Vt, so the start-up lets go only when cb is near its final value} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=SI L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l39 lab=ca}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l40 lab=su}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l41 lab=cb}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l42 lab=vss}
T {start-up injection from ca into cb, off in operation} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1760 0 0 {name=QA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l43 lab=ca}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l44 lab=pdb}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l46 lab=vdd}
T {power-down clamp} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=QB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l47 lab=cb}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l48 lab=pd}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l50 lab=vss}
T {power-down clamp} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 160 0 0 {name=QS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l51 lab=su}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l52 lab=pd}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l54 lab=vss}
T {power-down clamp, stops the start-up} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MR L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l55 lab=nr}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l56 lab=nr}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l58 lab=vss}
T {sink diode, long L for the mirror ratios} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=QR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l59 lab=nr}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l60 lab=pd}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l62 lab=vss}
T {power-down clamp} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=MC L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l63 lab=ibias_cp}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l64 lab=nr}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l66 lab=vss}
T {10 uA to the pump} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MW L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l67 lab=ibias_winc}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l68 lab=nr}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l70 lab=vss}
T {10 uA to the comparators} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 0 {name=MV L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l71 lab=vcas}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l72 lab=nr}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l74 lab=vss}
T {38 uA to the band DAC diode, which also slews its filter at power-up} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1120 0 0 {name=MVC L=1 W=60 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l75 lab=ibias_vco}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l76 lab=nr}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l77 lab=vcas}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l78 lab=vss}
T {wide lvt cascode on MV's gate: holds MV at 0.2 V while the DAC diode moves with vdd} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1280 0 0 {name=MT L=2 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l79 lab=tail}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l80 lab=nr}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l82 lab=vss}
T {80 uA buffer tail, slews the filter in 0.5 us} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1440 0 0 {name=SD L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l83 lab=da}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l84 lab=pd}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l86 lab=vdd}
T {power-down switch of the divider, 0.1% of the string} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1600 0 0 {name=R1 L=138.9 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l87 lab=da}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l88 lab=vwh}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l89 lab=vss}
T {130 kohm, 13 of 36 parts} 1210 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 1760 0 0 {name=R2 L=52.8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l90 lab=vwh}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l91 lab=vref}
C {devices/lab_pin.sym} 1080 1760 0 1 {name=l92 lab=vss}
T {50 kohm, 5 of 36 parts} 1210 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R3 L=52.8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l93 lab=vref}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l94 lab=vwl}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l95 lab=vss}
T {50 kohm, 5 of 36 parts} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 160 0 0 {name=R4 L=138.9 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l96 lab=vwl}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l98 lab=vss}
T {130 kohm, 13 of 36 parts} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=CL L=6 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l100 lab=vwl}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l102 lab=vss}
T {0.5 pF, holds vwl against comparator kickback} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=CH L=6 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l104 lab=vwh}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l106 lab=vss}
T {0.5 pF, holds vwh against comparator kickback} 1910 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 640 0 0 {name=MA L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l107 lab=oa}
C {devices/lab_pin.sym} 1780 640 0 1 {name=l108 lab=vref}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l109 lab=tail}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l110 lab=vss}
T {buffer input, lvt for a 0.9 V common mode} 1910 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=MB L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l111 lab=vmid}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l112 lab=vmid}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l113 lab=tail}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l114 lab=vss}
T {buffer input, unity feedback} 1910 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=PA L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l115 lab=oa}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l116 lab=oa}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l118 lab=vdd}
T {buffer mirror} 1910 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=PB L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l119 lab=vmid}
C {devices/lab_pin.sym} 1780 1120 0 1 {name=l120 lab=oa}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l122 lab=vdd}
T {buffer mirror, output side} 1910 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=CM L=12 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1780 1280 0 1 {name=l124 lab=vmid}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l126 lab=vss}
T {2 pF, keeps the buffer stable with the preset open} 1910 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1440 0 0 {name=QM L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l127 lab=vmid}
C {devices/lab_pin.sym} 1780 1440 0 1 {name=l128 lab=pd}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l130 lab=vss}
T {power-down clamp} 1910 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1600 0 0 {name=CW1 value=7f m=1}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l131 lab=pdb}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l132 lab=vss}
T {wire, 40 um half-perimeter} 1910 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1760 0 0 {name=CW2 value=7f m=1}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=l133 lab=ca}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l134 lab=vss}
T {wire} 1910 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 0 0 0 {name=CW3 value=7f m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l135 lab=cb}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l136 lab=vss}
T {wire} 2610 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 160 0 0 {name=CW4 value=4f m=1}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l137 lab=cs}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l138 lab=vss}
T {wire} 2610 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 320 0 0 {name=CW5 value=4f m=1}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l139 lab=su}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l140 lab=vss}
T {wire} 2610 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 480 0 0 {name=CW6 value=7f m=1}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l141 lab=nr}
C {devices/lab_pin.sym} 2500 510 0 0 {name=l142 lab=vss}
T {wire} 2610 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 640 0 0 {name=CW7 value=4f m=1}
C {devices/lab_pin.sym} 2500 610 0 0 {name=l143 lab=vcas}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l144 lab=vss}
T {wire} 2610 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 800 0 0 {name=CW8 value=7f m=1}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l145 lab=tail}
C {devices/lab_pin.sym} 2500 830 0 0 {name=l146 lab=vss}
T {wire} 2610 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 960 0 0 {name=CW9 value=7f m=1}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l147 lab=da}
C {devices/lab_pin.sym} 2500 990 0 0 {name=l148 lab=vss}
T {wire} 2610 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1120 0 0 {name=CW10 value=7f m=1}
C {devices/lab_pin.sym} 2500 1090 0 0 {name=l149 lab=vref}
C {devices/lab_pin.sym} 2500 1150 0 0 {name=l150 lab=vss}
T {wire} 2610 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1280 0 0 {name=CW11 value=7f m=1}
C {devices/lab_pin.sym} 2500 1250 0 0 {name=l151 lab=oa}
C {devices/lab_pin.sym} 2500 1310 0 0 {name=l152 lab=vss}
T {wire} 2610 1260 0 0 0.2 0.2 {}
