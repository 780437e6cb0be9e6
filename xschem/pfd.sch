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
C {sky130_stdcells/dfrbp_1.sym} 400 0 0 0 {name=X1 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 310 -20 0 1 {name=l0 lab=ref_clk}
C {devices/lab_pin.sym} 310 0 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 310 20 0 1 {name=l2 lab=rstb}
C {devices/lab_pin.sym} 490 -20 0 0 {name=l3 lab=qu}
C {devices/lab_pin.sym} 490 0 0 0 {name=l4 lab=qub}
T {up flop, both polarities} 510 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 400 160 0 0 {name=X2 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 310 140 0 1 {name=l5 lab=fb_clk}
C {devices/lab_pin.sym} 310 160 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 310 180 0 1 {name=l7 lab=rstb}
C {devices/lab_pin.sym} 490 140 0 0 {name=l8 lab=qd}
C {devices/lab_pin.sym} 490 160 0 0 {name=l9 lab=qdb}
T {down flop, both polarities} 510 140 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_4.sym} 400 320 0 0 {name=X3 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 320 280 0 1 {name=l10 lab=qu}
C {devices/lab_pin.sym} 320 320 0 1 {name=l11 lab=qd}
C {devices/lab_pin.sym} 320 360 0 1 {name=l31 lab=pfd_rst}
C {devices/lab_pin.sym} 480 320 0 0 {name=l12 lab=rstb}
T {reset when both are set or while pfd_rst is high, one gate so the pulse stays in 200 to 500 ps} 510 300 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 400 480 0 0 {name=X4 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 480 0 1 {name=l13 lab=qu}
C {devices/lab_pin.sym} 440 480 0 0 {name=l14 lab=up}
T {10 fF pump gate and route} 510 460 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 400 640 0 0 {name=X5 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 640 0 1 {name=l15 lab=qub}
C {devices/lab_pin.sym} 440 640 0 0 {name=l16 lab=upb}
T {matched to up} 510 620 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 400 800 0 0 {name=X6 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 800 0 1 {name=l17 lab=qd}
C {devices/lab_pin.sym} 440 800 0 0 {name=l18 lab=dn}
T {10 fF pump gate and route} 510 780 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 400 960 0 0 {name=X7 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 960 0 1 {name=l19 lab=qdb}
C {devices/lab_pin.sym} 440 960 0 0 {name=l20 lab=dnb}
T {matched to dn} 510 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1120 0 0 {name=CW1 value=4.8f m=1}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l21 lab=qu}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l22 lab=vss}
T {25 um route} 510 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1280 0 0 {name=CW2 value=4.8f m=1}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l23 lab=qub}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l24 lab=vss}
T {25 um route} 510 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1440 0 0 {name=CW3 value=4.8f m=1}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l25 lab=qd}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l26 lab=vss}
T {25 um route} 510 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1600 0 0 {name=CW4 value=4.8f m=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l27 lab=qdb}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l28 lab=vss}
T {25 um route} 510 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1760 0 0 {name=CW5 value=4.8f m=1}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l29 lab=rstb}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l30 lab=vss}
T {25 um route} 510 1740 0 0 0.2 0.2 {}
