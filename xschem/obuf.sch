v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: output clock buffer, two stages into 200 fF} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} 0 40 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l0 lab=mid}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l3 lab=vss}
T {first stage, wide for matching, about 30 fF at the input} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MP1 L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l4 lab=mid}
C {devices/lab_pin.sym} 380 160 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} 420 130 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l7 lab=vdd}
T {twice the nmos for mobility} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MN2 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l8 lab=out}
C {devices/lab_pin.sym} 380 320 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 420 350 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l11 lab=vss}
T {about 45 fF of gate, a taper of 4.4 into 200 fF} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MP2 L=0.15 W=20 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l12 lab=out}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} 420 450 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l15 lab=vdd}
T {twice the nmos for mobility} 510 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 640 0 0 {name=CW1 value=4f m=1}
C {devices/lab_pin.sym} 400 610 0 0 {name=l16 lab=mid}
C {devices/lab_pin.sym} 400 670 0 0 {name=l17 lab=vss}
T {20 um half-perimeter route} 510 620 0 0 0.2 0.2 {}
