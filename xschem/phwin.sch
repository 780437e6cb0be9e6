v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phwin: phase window from the pfd outputs, ph_in under 1.5 ns, ph_out over 6 ns} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=up}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=dn}
C {devices/opin.sym} 0 80 0 0 {name=p2 lab=ph_in}
C {devices/opin.sym} 0 120 0 0 {name=p3 lab=ph_out}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=vss}
C {sky130_stdcells/nor2_1.sym} 400 0 0 0 {name=X1 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 340 -20 0 1 {name=l0 lab=up}
C {devices/lab_pin.sym} 340 20 0 1 {name=l1 lab=dn}
C {devices/lab_pin.sym} 460 0 0 0 {name=l2 lab=idle}
T {the first edge of either starts both ramps} 510 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 400 160 0 0 {name=X2 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 340 140 0 1 {name=l3 lab=dn}
C {devices/lab_pin.sym} 340 180 0 1 {name=l4 lab=up}
C {devices/lab_pin.sym} 460 160 0 0 {name=l5 lab=bothb}
T {inputs swapped against the nor, so up and dn carry one load} 510 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 400 480 0 0 {name=X4 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 310 470 0 1 {name=l8 lab=both}
C {devices/lab_pin.sym} 310 490 0 1 {name=l9 lab=xs}
C {devices/lab_pin.sym} 490 470 0 0 {name=l10 lab=qs}
C {devices/lab_pin.sym} 490 490 0 0 {name=l11 lab=ph_in}
T {short ramp still below the D threshold means under 1.5 ns} 510 460 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 400 640 0 0 {name=X5 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 310 630 0 1 {name=l12 lab=both}
C {devices/lab_pin.sym} 310 650 0 1 {name=l13 lab=xl}
C {devices/lab_pin.sym} 490 630 0 0 {name=l14 lab=ph_out}
T {long ramp past the D threshold means over 6 ns} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l16 lab=idle}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l17 lab=ps}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l18 lab=vdd}
T {a few kohm, small beside R1} 1210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 160 0 0 {name=R1 L=61 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l19 lab=ps}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l20 lab=xs}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l21 lab=vss}
T {short ramp, high_po because the xhigh_po body is voltage dependent and stalled trap} 1210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=MC1 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1080 320 0 1 {name=l23 lab=xs}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l60 lab=vdd}
T {short ramp, gate oxide holds its value over corners where a MIM moves 17%} 1210 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l24 lab=xs}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l25 lab=idle}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l27 lab=vss}
T {clears the ramp well within the 20 ns cycle} 1210 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=MK1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1080 640 0 1 {name=l52 lab=bothb}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l53 lab=both}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l54 lab=vdd}
T {the second edge clocks both flops, fast rise} 1210 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MK2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l55 lab=both}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l56 lab=bothb}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l58 lab=vss}
T {weak pull-down stretches the clock past the shortest pfd overlap} 1210 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l29 lab=idle}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l30 lab=pl}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l31 lab=vdd}
T {as MP1} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 160 0 0 {name=R2 L=100 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l32 lab=pl}
C {devices/lab_pin.sym} 1800 190 0 0 {name=l33 lab=xl}
C {devices/lab_pin.sym} 1780 160 0 1 {name=l34 lab=vss}
T {long ramp, folded 100 um} 1910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 320 0 0 {name=MC2 L=3 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l36 lab=xl}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l62 lab=vdd}
T {long ramp, inverted over the whole ramp below the D threshold} 1910 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l37 lab=xl}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l38 lab=idle}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l40 lab=vss}
T {clears the ramp within a few ns} 1910 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 0 0 0 {name=CW1 value=3f m=1}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l41 lab=idle}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l42 lab=vss}
T {15 um to four gates} 2610 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 160 0 0 {name=CW2 value=2.5f m=1}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l43 lab=both}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l44 lab=vss}
T {10 um to two clock pins} 2610 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 320 0 0 {name=CW3 value=2f m=1}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l45 lab=xs}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l46 lab=vss}
T {7 um to the flop} 2610 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 480 0 0 {name=CW4 value=2f m=1}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l47 lab=xl}
C {devices/lab_pin.sym} 2500 510 0 0 {name=l48 lab=vss}
T {7 um to the flop} 2610 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 640 0 0 {name=CW5 value=1.5f m=1}
C {devices/lab_pin.sym} 2500 610 0 0 {name=l49 lab=bothb}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l50 lab=vss}
T {local} 2610 620 0 0 0.2 0.2 {}
