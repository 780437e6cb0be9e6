* window comparator on vctrl, 20 mV hysteresis
.subckt winc vctrl vwl vwh ibias pd win_lo win_hi vdd vss
.pininfo vctrl:I vwl:I vwh:I ibias:I pd:I win_lo:O win_hi:O vdd:B vss:B

* bias, 10 uA from the ibias pin
X1 pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1 $ complement for the pull-ups
XMR1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=2 $ two 5 uA fingers
XMR2 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1 $ 5 uA into the nmos diode
XMR3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=1 $ nmos reference for the vwh tail
XMR4 ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=1 $ pd shuts the pmos mirrors
XMR5 nbias pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ pd shuts the nmos mirror

* vwl comparator, pmos lvt input
XML1 tail_lo ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 mult=1 $ 5 uA tail
XML2 a_lo vctrl tail_lo vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 $ lvt keeps the tail in saturation at 1.71 V
XML3 b_lo vwl tail_lo vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 $ matched to the vctrl side
XML4 a_lo a_lo vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=5 $ diode load
XML5 b_lo b_lo vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=5 $ diode load
XML6 a_lo b_lo vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=6 $ cross pair 6:5, about 20 mV hysteresis
XML7 b_lo a_lo vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=6 $ cross pair 6:5
XML8 c_lo a_lo vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=3 $ output stage copies part of the diode current
XML9 out_lo b_lo vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=3 $ output stage, other side
XML10 c_lo c_lo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 $ mirror diode
XML11 out_lo c_lo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 $ mirror output
XML12 out_lo pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ holds the node low in power-down
X2 out_lo vss vss vdd vdd outb_lo sky130_fd_sc_hd__inv_1 $ squares the slow edge
X3 pd outb_lo vss vss vdd vdd win_lo sky130_fd_sc_hd__nor2_1 $ low in power-down

* vwh comparator, nmos lvt input
XMH1 tail_hi nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=1 $ 5 uA tail
XMH2 a_hi vctrl tail_hi vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=1 $ lvt keeps the tail in saturation at 1.71 V
XMH3 b_hi vwh tail_hi vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=1 $ matched to the vctrl side
XMH4 a_hi a_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=7 $ diode load, lvt for input headroom
XMH5 b_hi b_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=7 $ diode load
XMH6 a_hi b_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=9 $ cross pair 9:7, about 20 mV hysteresis
XMH7 b_hi a_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=9 $ cross pair 9:7
XMH8 c_hi a_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=3 $ output stage copies part of the diode current
XMH9 out_hi b_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=3 $ output stage, other side
XMH10 c_hi c_hi vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 $ mirror diode
XMH11 out_hi c_hi vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 $ mirror output
XMH12 out_hi pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=1 $ holds the node high in power-down
X4 pd out_hi vss vss vdd vdd win_hi sky130_fd_sc_hd__nor2_1 $ low in power-down

* wire loads, 40 x 30 um cell
CW1 pdb vss 11.5f $ 70 um half-perimeter route
CW2 nbias vss 11.5f $ 70 um half-perimeter route
CW3 tail_lo vss 11.5f $ 70 um half-perimeter route
CW4 a_lo vss 11.5f $ 70 um half-perimeter route
CW5 b_lo vss 11.5f $ 70 um half-perimeter route
CW6 c_lo vss 11.5f $ 70 um half-perimeter route
CW7 out_lo vss 11.5f $ 70 um half-perimeter route
CW8 outb_lo vss 11.5f $ 70 um half-perimeter route
CW9 tail_hi vss 11.5f $ 70 um half-perimeter route
CW10 a_hi vss 11.5f $ 70 um half-perimeter route
CW11 b_hi vss 11.5f $ 70 um half-perimeter route
CW12 c_hi vss 11.5f $ 70 um half-perimeter route
CW13 out_hi vss 11.5f $ 70 um half-perimeter route
.ends
