* output clock buffer, two stages into 200 fF
.subckt obuf in out vdd vss
.pininfo in:I out:O vdd:B vss:B
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 mult=1 $ first stage, wide for matching, about 30 fF at the input
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 mult=1 $ twice the nmos for mobility
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 mult=1 $ about 45 fF of gate, a taper of 4.4 into 200 fF
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=8 mult=1 $ twice the nmos for mobility
CW1 mid vss 4f $ 20 um half-perimeter route
.ends
