* charge pump, source switched, 54 to 108 uA
.subckt cp up upb dn dnb cp_en icp0 icp1 ibias vctrl vdd vss
.pininfo up:I upb:I dn:I dnb:I cp_en:I icp0:I icp1:I ibias:I vctrl:B vdd:B vss:B

* branch enables
X1 cp_en vss vss vdd vdd enb_base sky130_fd_sc_hd__inv_1 $ base branch off with cp_en
X2 cp_en icp0 vss vss vdd vdd enb_0 sky130_fd_sc_hd__nand2_1 $ trim bit 0 adds 18 uA
X3 enb_0 vss vss vdd vdd en_0 sky130_fd_sc_hd__inv_1 $ true enable for the nmos side
X4 cp_en icp1 vss vss vdd vdd enb_1 sky130_fd_sc_hd__nand2_1 $ trim bit 1 adds 36 uA
X5 enb_1 vss vss vdd vdd en_1 sky130_fd_sc_hd__inv_1 $ true enable for the nmos side

* pmos reference, 10 uA from the ibias pin
XMR1 ibias ibias rs1 vdd sky130_fd_pr__pfet_01v8 L=1.0 W=1.8 nf=1 mult=5 $ five 2 uA fingers, same finger as the sources
XMR2 rs1 vss rs2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=5 $ replica of the up switch
XMR3 rs2 vss vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.0 nf=1 mult=5 $ replica of the enable switch
XCB1 ibias vdd sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85 MF=2 $ 3.6 pF MIM bypass, a pmos cap at this bias is barely inverted

* nmos reference, fed from the pmos one
XMR4 nbias ibias rs3 vdd sky130_fd_pr__pfet_01v8 L=1.0 W=1.8 nf=1 mult=5 $ 10 uA copy into the nmos diode
XMR5 rs3 vss rs4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=5 $ replica switch, matches the reference drop
XMR6 rs4 vss vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.0 nf=1 mult=5 $ replica enable
XMR7 nbias nbias rs5 vss sky130_fd_pr__nfet_01v8 L=2.25 W=0.56 nf=1 mult=5 $ five 2 uA fingers, same finger as the sources
XMR8 rs5 vdd rs6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=5 $ replica of the down switch
XMR9 rs6 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=5 $ replica of the enable switch
XCB2 nbias vss sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85 MF=2 $ 3.6 pF MIM bypass, the source-switch kick on a MOS cap was 175 mV

* up sources, 27 + 9 + 18 fingers
XMU1 vctrl ibias su1 vdd sky130_fd_pr__pfet_01v8 L=1.0 W=1.8 nf=1 mult=27 $ base 54 uA, small gate area to keep the su tail short
XMU2 su1 upb eu1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=27 $ source switch, one finger per 2 uA
XMU3 eu1 enb_base vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.0 nf=1 mult=27 $ static enable, hvt for leakage at 125 C, wide so su recovers within a 0.4 ns pulse
XMU4 vctrl ibias su2 vdd sky130_fd_pr__pfet_01v8 L=1.0 W=1.8 nf=1 mult=9 $ trim bit 0, 18 uA
XMU5 su2 upb eu2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=9 $ source switch
XMU6 eu2 enb_0 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.0 nf=1 mult=9 $ static enable
XMU7 vctrl ibias su3 vdd sky130_fd_pr__pfet_01v8 L=1.0 W=1.8 nf=1 mult=18 $ trim bit 1, 36 uA
XMU8 su3 upb eu3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=18 $ source switch
XMU9 eu3 enb_1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.0 nf=1 mult=18 $ static enable

* down sources, 27 + 9 + 18 fingers
XMD1 vctrl nbias sd1 vss sky130_fd_pr__nfet_01v8 L=2.25 W=0.56 nf=1 mult=27 $ base 54 uA, area sets the sd tail to match the up side
XMD2 sd1 dn ed1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=27 $ source switch, one finger per 2 uA
XMD3 ed1 cp_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=27 $ static enable
XMD4 vctrl nbias sd2 vss sky130_fd_pr__nfet_01v8 L=2.25 W=0.56 nf=1 mult=9 $ trim bit 0, 18 uA
XMD5 sd2 dn ed2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=9 $ source switch
XMD6 ed2 en_0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=9 $ static enable
XMD7 vctrl nbias sd3 vss sky130_fd_pr__nfet_01v8 L=2.25 W=0.56 nf=1 mult=18 $ trim bit 1, 36 uA
XMD8 sd3 dn ed3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=18 $ source switch
XMD9 ed3 en_1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=18 $ static enable

* complement loads
XMG1 vdd up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=54 $ gate load on up equal to upb's
XMG2 vss dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=54 $ gate load on dnb equal to dn's

* bias kick cancellation
* Each group's dummy swings opposite to its source node while the switch is on, which keeps
* ibias and nbias steady during a pulse and holds the pump gain at Icp.
X21 up cp_en vss vss vdd vdd xu1 sky130_fd_sc_hd__nand2_2 $ base group phase, falls with up
X22 up en_0 vss vss vdd vdd xu2 sky130_fd_sc_hd__nand2_1 $ trim bit 0 group phase
X23 up en_1 vss vss vdd vdd xu3 sky130_fd_sc_hd__nand2_2 $ trim bit 1 group phase
X24 dnb enb_base vss vss vdd vdd xd1 sky130_fd_sc_hd__nor2_2 $ base group phase, rises with dn
X25 dnb enb_0 vss vss vdd vdd xd2 sky130_fd_sc_hd__nor2_1 $ trim bit 0 group phase
X26 dnb enb_1 vss vss vdd vdd xd3 sky130_fd_sc_hd__nor2_2 $ trim bit 1 group phase
XMK1 xu1 ibias xu1 vdd sky130_fd_pr__pfet_01v8 L=1.5 W=0.55 nf=1 mult=27 $ one per source finger, sized on the 1 to 2 ns pulse gain
XMK2 xu2 ibias xu2 vdd sky130_fd_pr__pfet_01v8 L=1.5 W=0.55 nf=1 mult=9 $ one per source finger
XMK3 xu3 ibias xu3 vdd sky130_fd_pr__pfet_01v8 L=1.5 W=0.55 nf=1 mult=18 $ one per source finger
XMK4 xd1 nbias xd1 vss sky130_fd_pr__nfet_01v8 L=1.32 W=0.42 nf=1 mult=27 $ one per source finger, sized on the 1 to 2 ns pulse gain
XMK5 xd2 nbias xd2 vss sky130_fd_pr__nfet_01v8 L=1.32 W=0.42 nf=1 mult=9 $ one per source finger
XMK6 xd3 nbias xd3 vss sky130_fd_pr__nfet_01v8 L=1.32 W=0.42 nf=1 mult=18 $ one per source finger

* wire loads, 80 x 70 um cell with its two bypass MIMs
CW1 enb_base vss 23.5f $ 150 um half-perimeter route
CW2 enb_0 vss 23.5f $ 150 um half-perimeter route
CW3 en_0 vss 23.5f $ 150 um half-perimeter route
CW4 enb_1 vss 23.5f $ 150 um half-perimeter route
CW5 en_1 vss 23.5f $ 150 um half-perimeter route
CW6 nbias vss 23.5f $ 150 um half-perimeter route
CW25 xu1 vss 23.5f $ 150 um half-perimeter route
CW26 xu2 vss 23.5f $ 150 um half-perimeter route
CW27 xu3 vss 23.5f $ 150 um half-perimeter route
CW28 xd1 vss 23.5f $ 150 um half-perimeter route
CW29 xd2 vss 23.5f $ 150 um half-perimeter route
CW30 xd3 vss 23.5f $ 150 um half-perimeter route

* source and switch stacks share their diffusion
CW7 rs1 vss 1f $ shared diffusion, no route
CW8 rs2 vss 1f $ shared diffusion, no route
CW9 rs3 vss 1f $ shared diffusion, no route
CW10 rs4 vss 1f $ shared diffusion, no route
CW11 rs5 vss 1f $ shared diffusion, no route
CW12 rs6 vss 1f $ shared diffusion, no route
CW13 su1 vss 1f $ shared diffusion, no route
CW14 eu1 vss 1f $ shared diffusion, no route
CW15 su2 vss 1f $ shared diffusion, no route
CW16 eu2 vss 1f $ shared diffusion, no route
CW17 su3 vss 1f $ shared diffusion, no route
CW18 eu3 vss 1f $ shared diffusion, no route
CW19 sd1 vss 1f $ shared diffusion, no route
CW20 ed1 vss 1f $ shared diffusion, no route
CW21 sd2 vss 1f $ shared diffusion, no route
CW22 ed2 vss 1f $ shared diffusion, no route
CW23 sd3 vss 1f $ shared diffusion, no route
CW24 ed3 vss 1f $ shared diffusion, no route
.ends
