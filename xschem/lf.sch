v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf: loop filter, 16 kohm and 36 pF with a preset to vmid} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=vctrl}
C {devices/ipin.sym} 0 40 0 0 {name=p1 lab=vmid}
C {devices/ipin.sym} 0 80 0 0 {name=p2 lab=preset}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R1 L=68.27 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 400 30 0 0 {name=l0 lab=vctrl}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 lab=c1top}
C {devices/lab_pin.sym} 380 0 0 1 {name=l2 lab=vss}
T {16.0 kohm at tt, 1.41 um wide for matching} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 160 0 0 {name=C1 W=29.85 L=29.85 MF=20 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 130 0 0 {name=l3 lab=c1top}
C {devices/lab_pin.sym} 400 190 0 0 {name=l4 lab=vss}
T {36 pF, 20 squares of 30 um} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=C2 W=25.05 L=25.05 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 290 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 400 350 0 0 {name=l6 lab=vss}
T {1.5 pF less the node's own capacitance} 510 300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 480 0 0 {name=X1 VGND=vss VNB=vss VPB=vdd VPWR=vdd}
C {devices/lab_pin.sym} 360 480 0 1 {name=l7 lab=preset}
C {devices/lab_pin.sym} 440 480 0 0 {name=l8 lab=presetb}
T {local complement for the gate} 510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 640 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l9 lab=c1top}
C {devices/lab_pin.sym} 380 640 0 1 {name=l10 lab=preset}
C {devices/lab_pin.sym} 420 670 0 0 {name=l11 lab=vmid}
C {devices/lab_pin.sym} 420 640 0 0 {name=l12 lab=vss}
T {lvt, vmid sits mid-rail at 1.71 V} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=M2 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l13 lab=c1top}
C {devices/lab_pin.sym} 380 800 0 1 {name=l14 lab=presetb}
C {devices/lab_pin.sym} 420 770 0 0 {name=l15 lab=vmid}
C {devices/lab_pin.sym} 420 800 0 0 {name=l16 lab=vdd}
T {lvt at its shortest length, 0.35 um} 510 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 960 0 0 {name=CW1 value=47.5f m=1}
C {devices/lab_pin.sym} 400 930 0 0 {name=l17 lab=c1top}
C {devices/lab_pin.sym} 400 990 0 0 {name=l18 lab=vss}
T {310 um half-perimeter route} 510 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1120 0 0 {name=CW2 value=47.5f m=1}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l19 lab=presetb}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l20 lab=vss}
T {310 um half-perimeter route} 510 1100 0 0 0.2 0.2 {}
