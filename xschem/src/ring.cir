* three-stage pseudo-differential ring, fed at vtop
.subckt ring vtop p1 n1 p2 n2 p3 n3 vss
.pininfo vtop:B p1:B n1:B p2:B n2:B p3:B n3:B vss:B
XMN1 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 mult=1 $ stage 1 p, short L for the top band at ss_hot
XMP1 p2 p1 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=26 nf=4 mult=1 $ stage 1 p pull-up, lvt for a 0.9 V supply
XMN2 p3 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 mult=1 $ stage 2 p
XMP2 p3 p2 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=26 nf=4 mult=1 $ stage 2 p pull-up
XMN3 p1 p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 mult=1 $ stage 3 p
XMP3 p1 p3 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=26 nf=4 mult=1 $ stage 3 p pull-up
XMN4 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 mult=1 $ stage 1 n
XMP4 n2 n1 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=26 nf=4 mult=1 $ stage 1 n pull-up
XMN5 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 mult=1 $ stage 2 n
XMP5 n3 n2 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=26 nf=4 mult=1 $ stage 2 n pull-up
XMN6 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 mult=1 $ stage 3 n
XMP6 n1 n3 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=26 nf=4 mult=1 $ stage 3 n pull-up
XMN7 n1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 $ latch 1, a third of the stage
XMP7 n1 p1 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 mult=1 $ latch 1
XMN8 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 $ latch 1
XMP8 p1 n1 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 mult=1 $ latch 1
XMN9 n2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 $ latch 2
XMP9 n2 p2 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 mult=1 $ latch 2
XMN10 p2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 $ latch 2
XMP10 p2 n2 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 mult=1 $ latch 2
XMN11 n3 p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 $ latch 3
XMP11 n3 p3 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 mult=1 $ latch 3
XMN12 p3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 mult=1 $ latch 3
XMP12 p3 n3 vtop vtop sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 mult=1 $ latch 3
CW1 p1 vss 4.8f $ wire, 25 um half-perimeter
CW2 n1 vss 4.8f $ wire
CW3 p2 vss 4.8f $ wire
CW4 n2 vss 4.8f $ wire
CW5 p3 vss 4.8f $ wire
CW6 n3 vss 4.8f $ wire
CW7 vtop vss 4.8f $ wire
.ends
