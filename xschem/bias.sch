v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference current, bias sinks and window references} 0 -160 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=SR L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l8 lab=ra}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=pd}
C {devices/lab_pin.sym} 420 290 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vdd}
T {power-down switch, 5 mV at 10 uA} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 480 0 0 {name=RR L=101.3 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 400 510 0 0 {name=l12 lab=ra}
C {devices/lab_pin.sym} 400 450 0 0 {name=l13 lab=nr}
C {devices/lab_pin.sym} 380 480 0 1 {name=l14 lab=vss}
T {95 kohm, 10 uA from vdd less one gate-source drop} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MR L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l15 lab=nr}
C {devices/lab_pin.sym} 380 640 0 1 {name=l16 lab=nr}
C {devices/lab_pin.sym} 420 670 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l18 lab=vss}
T {reference diode, long L for the mirror ratios} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=QR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l19 lab=nr}
C {devices/lab_pin.sym} 380 800 0 1 {name=l20 lab=pd}
C {devices/lab_pin.sym} 420 830 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l22 lab=vss}
T {power-down clamp} 510 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MC L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l23 lab=ibias_cp}
C {devices/lab_pin.sym} 380 960 0 1 {name=l24 lab=nr}
C {devices/lab_pin.sym} 420 990 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l26 lab=vss}
T {10 uA to the pump} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MW L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l27 lab=ibias_winc}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l28 lab=nr}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l30 lab=vss}
T {10 uA to the comparators} 510 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MV L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l31 lab=ibias_vco}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l32 lab=nr}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l34 lab=vss}
T {20 uA to the band DAC} 510 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MT L=2 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 380 1440 0 1 {name=l36 lab=nr}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l38 lab=vss}
T {80 uA buffer tail, slews the filter in 0.5 us} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=SD L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l39 lab=da}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l40 lab=pd}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l42 lab=vdd}
T {power-down switch of the divider, 0.1% of the string} 510 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1760 0 0 {name=R1 L=138.9 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l43 lab=da}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l44 lab=vwh}
C {devices/lab_pin.sym} 380 1760 0 1 {name=l45 lab=vss}
T {130 kohm, 13 of 36 parts} 510 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 0 0 0 {name=R2 L=52.8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l46 lab=vwh}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l47 lab=vref}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l48 lab=vss}
T {50 kohm, 5 of 36 parts} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 160 0 0 {name=R3 L=52.8 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l49 lab=vref}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l50 lab=vwl}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l51 lab=vss}
T {50 kohm, 5 of 36 parts} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 320 0 0 {name=R4 L=138.9 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l52 lab=vwl}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l54 lab=vss}
T {130 kohm, 13 of 36 parts} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=CL L=6 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l56 lab=vwl}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l58 lab=vss}
T {0.5 pF, holds vwl against comparator kickback} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=CH L=6 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l60 lab=vwh}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l62 lab=vss}
T {0.5 pF, holds vwh against comparator kickback} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 800 0 0 {name=MA L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l63 lab=oa}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l64 lab=vref}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l65 lab=tail}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l66 lab=vss}
T {buffer input, lvt for a 0.9 V common mode} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 960 0 0 {name=MB L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l67 lab=vmid}
C {devices/lab_pin.sym} 1080 960 0 1 {name=l68 lab=vmid}
C {devices/lab_pin.sym} 1120 990 0 0 {name=l69 lab=tail}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l70 lab=vss}
T {buffer input, unity feedback} 1210 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=PA L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1150 0 0 {name=l71 lab=oa}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l72 lab=oa}
C {devices/lab_pin.sym} 1120 1090 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1120 1120 0 0 {name=l74 lab=vdd}
T {buffer mirror} 1210 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1280 0 0 {name=PB L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1310 0 0 {name=l75 lab=vmid}
C {devices/lab_pin.sym} 1080 1280 0 1 {name=l76 lab=oa}
C {devices/lab_pin.sym} 1120 1250 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1120 1280 0 0 {name=l78 lab=vdd}
T {buffer mirror, output side} 1210 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1440 0 0 {name=CM L=12 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1410 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1080 1440 0 1 {name=l80 lab=vmid}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l82 lab=vss}
T {2 pF, keeps the buffer stable with the preset open} 1210 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=QM L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l83 lab=vmid}
C {devices/lab_pin.sym} 1080 1600 0 1 {name=l84 lab=pd}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l86 lab=vss}
T {power-down clamp} 1210 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1760 0 0 {name=CW1 value=7f m=1}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l87 lab=pdb}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l88 lab=vss}
T {wire, 40 um half-perimeter} 1210 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 0 0 0 {name=CW2 value=7f m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l89 lab=ra}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l90 lab=vss}
T {wire} 1910 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 160 0 0 {name=CW3 value=7f m=1}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l91 lab=nr}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l92 lab=vss}
T {wire} 1910 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 320 0 0 {name=CW4 value=7f m=1}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l93 lab=tail}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l94 lab=vss}
T {wire} 1910 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 480 0 0 {name=CW5 value=7f m=1}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l95 lab=da}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l96 lab=vss}
T {wire} 1910 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 640 0 0 {name=CW6 value=7f m=1}
C {devices/lab_pin.sym} 1800 610 0 0 {name=l97 lab=vref}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l98 lab=vss}
T {wire} 1910 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=CW7 value=7f m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l99 lab=oa}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l100 lab=vss}
T {wire} 1910 780 0 0 0.2 0.2 {}
