* loop filter, 16 kohm and 36 pF with a preset to vmid
.subckt lf vctrl vmid preset vdd vss
.pininfo vctrl:B vmid:I preset:I vdd:B vss:B

* series zero
XR1 vctrl c1top vss sky130_fd_pr__res_high_po_1p41 L=68.27 mult=1 $ 16.0 kohm at tt, 1.41 um wide for matching
XC1 c1top vss sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85 MF=20 $ 36 pF, 20 squares of 30 um

* vctrl node share
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=25.05 L=25.05 MF=1 $ 1.5 pF less the node's own capacitance

* preset to vmid
X1 preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1 $ local complement for the gate
XM1 c1top preset vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 mult=1 $ lvt, vmid sits mid-rail at 1.71 V
XM2 c1top presetb vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 mult=1 $ lvt at its shortest length, 0.35 um

* wire loads, 170 x 140 um cell
CW1 c1top vss 47.5f $ 310 um half-perimeter route
CW2 presetb vss 47.5f $ 310 um half-perimeter route
.ends
