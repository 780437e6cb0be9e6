* one bank unit: a switched PMOS varactor on each ring node
.subckt varunit p1 n1 p2 n2 p3 n3 ctl vdd vss
.pininfo p1:B n1:B p2:B n2:B p3:B n3:B ctl:I vdd:B vss:B
XM1 ctlb ctl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ control inverter
XM2 ctlb ctl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ control inverter
XM3 sd ctlb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ diffusion driver, holds sd against the six nodes
XM4 sd ctlb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 mult=1 $ diffusion driver
XC1 sd p1 sd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=0.42 nf=1 mult=1 $ inverted channel with sd high, depleted with sd low
XC2 sd n1 sd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=0.42 nf=1 mult=1 $ long L sets a 1.2% step
XC3 sd p2 sd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=0.42 nf=1 mult=1 $ varactor
XC4 sd n2 sd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=0.42 nf=1 mult=1 $ varactor
XC5 sd p3 sd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=0.42 nf=1 mult=1 $ varactor
XC6 sd n3 sd vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=0.42 nf=1 mult=1 $ varactor
CW1 ctlb vss 1.5f $ wire, 4 um
CW2 sd vss 2f $ wire, 7 um along the six gates
.ends
