* reference input buffer, Schmitt trigger
.subckt refbuf ref_in ref_clk vdd vss
.pininfo ref_in:I ref_clk:O vdd:B vss:B

* schmitt stage
XM1 a ref_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ pull-up stack
XM2 s ref_in a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ pull-up stack
XM3 s ref_in b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ pull-down stack
XM4 b ref_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ pull-down stack
XM5 b s vdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ feedback, sets the upper threshold
XM6 a s vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ feedback, sets the lower threshold

* output driver
XM7 ref_clk s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ pfd, logic clock root and route, 30 fF
XM8 ref_clk s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 mult=1 $ twice the nmos

* wire loads, 6 x 5 um cell
CW1 a vss 2.6f $ 11 um route
CW2 b vss 2.6f $ 11 um route
CW3 s vss 2.6f $ 11 um route
.ends
