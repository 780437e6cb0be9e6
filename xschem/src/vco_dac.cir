* band DAC with offset weight and V-to-I on vctrl
.subckt vco_dac b0 b1 b2 b3 b4 vctrl ibias pd itail vdd vss
.pininfo b0:I b1:I b2:I b3:I b4:I vctrl:I ibias:B pd:I itail:O vdd:B vss:B
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ power-down inverter
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ power-down inverter
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=1 $ takes the 20 uA reference from the bias
XMF gk ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 mult=5 $ fixed share, 100 uA
XMVN nd vctrl sn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 mult=1 $ V-to-I, carries the upper half of vctrl
XRN sn snx vss sky130_fd_pr__res_high_po_0p35 L=49.5 mult=1 $ 47 kohm degeneration, 18 uA/V
XSN snx pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 $ power-down switch
XMND nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 $ V-to-I mirror, lvt for headroom under the input at 1.35 V
XMNM gk nd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 $ adds the upper V-to-I current to gk
XMVP pq vctrl sp sp sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 $ V-to-I, carries the lower half of vctrl
XRP spx sp vss sky130_fd_pr__res_high_po_0p35 L=49.5 mult=1 $ 47 kohm degeneration
XSP spx pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ power-down switch
XMQ pq pq vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 $ V-to-I mirror
XMQM gk pq vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 $ subtracts the lower V-to-I current from gk
XMKD gk gk vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 mult=1 $ unit current sum
XMKM gu gk vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 mult=1 $ unit current to the DAC diode
XMU gu gu vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=14 nf=2 mult=1 $ DAC unit diode
XM0 d0 gu vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=14 nf=2 mult=8 $ offset weight w0 = 8
XS0 itail pd d0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 mult=8 $ matches the band switches, off in power-down
XM1 d1 gu vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=14 nf=2 mult=1 $ band weight 1
XS1 itail bb0 d1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 mult=1 $ band switch
XM2 d2 gu vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=14 nf=2 mult=2 $ band weight 2
XS2 itail bb1 d2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 mult=2 $ band switch
XM3 d3 gu vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=14 nf=2 mult=4 $ band weight 4
XS3 itail bb2 d3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 mult=4 $ band switch
XM4 d4 gu vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=14 nf=2 mult=8 $ band weight 8
XS4 itail bb3 d4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 mult=8 $ band switch
XM5 d5 gu vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=14 nf=2 mult=16 $ band weight 16
XS5 itail bb4 d5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 mult=16 $ band switch
XN0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ band bit inverter
XP0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ band bit inverter
XN1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ band bit inverter
XP1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ band bit inverter
XN2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ band bit inverter
XP2 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ band bit inverter
XN3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ band bit inverter
XP3 bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ band bit inverter
XN4 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ band bit inverter
XP4 bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ band bit inverter
XQ1 ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ power-down clamp
XQ2 gu pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ power-down clamp
XQ3 nd pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ power-down clamp
XQ4 gk pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ power-down clamp
XQ5 pq pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ power-down clamp
CW1 pdb vss 6f $ wire, 35 um half-perimeter
CW2 gk vss 6f $ wire
CW3 sn vss 6f $ wire
CW4 snx vss 6f $ wire
CW5 nd vss 6f $ wire
CW6 sp vss 6f $ wire
CW7 spx vss 6f $ wire
CW8 pq vss 6f $ wire
CW9 gu vss 6f $ wire
CW10 d0 vss 6f $ wire
CW11 d1 vss 6f $ wire
CW12 d2 vss 6f $ wire
CW13 d3 vss 6f $ wire
CW14 d4 vss 6f $ wire
CW15 d5 vss 6f $ wire
CW16 bb0 vss 6f $ wire
CW17 bb1 vss 6f $ wire
CW18 bb2 vss 6f $ wire
CW19 bb3 vss 6f $ wire
CW20 bb4 vss 6f $ wire
.ends
