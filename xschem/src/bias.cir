* reference current, bias sinks and window references
.subckt bias pd ibias_vco ibias_cp ibias_winc vmid vwl vwh vdd vss
.pininfo pd:I ibias_vco:B ibias_cp:B ibias_winc:B vmid:O vwl:O vwh:O vdd:B vss:B
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ power-down inverter
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ power-down inverter
XSR ra pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 mult=1 $ power-down switch, 5 mV at 10 uA
XRR ra nr vss sky130_fd_pr__res_high_po_0p35 L=101.3 mult=1 $ 95 kohm, 10 uA from vdd less one gate-source drop
XMR nr nr vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 $ reference diode, long L for the mirror ratios
XQR nr pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ power-down clamp
XMC ibias_cp nr vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 $ 10 uA to the pump
XMW ibias_winc nr vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 $ 10 uA to the comparators
XMV ibias_vco nr vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=2 $ 20 uA to the band DAC
XMT tail nr vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=8 $ 80 uA buffer tail, slews the filter in 0.5 us
XSD da pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 mult=1 $ power-down switch of the divider, 0.1% of the string
XR1 da vwh vss sky130_fd_pr__res_high_po_0p35 L=138.9 mult=1 $ 130 kohm, 13 of 36 parts
XR2 vwh vref vss sky130_fd_pr__res_high_po_0p35 L=52.8 mult=1 $ 50 kohm, 5 of 36 parts
XR3 vref vwl vss sky130_fd_pr__res_high_po_0p35 L=52.8 mult=1 $ 50 kohm, 5 of 36 parts
XR4 vwl vss vss sky130_fd_pr__res_high_po_0p35 L=138.9 mult=1 $ 130 kohm, 13 of 36 parts
XCL vss vwl vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 mult=1 $ 0.5 pF, holds vwl against comparator kickback
XCH vss vwh vss vss sky130_fd_pr__nfet_01v8 L=6 W=10 nf=1 mult=1 $ 0.5 pF, holds vwh against comparator kickback
XMA oa vref tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 $ buffer input, lvt for a 0.9 V common mode
XMB vmid vmid tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 mult=1 $ buffer input, unity feedback
XPA oa oa vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 mult=1 $ buffer mirror
XPB vmid oa vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 mult=1 $ buffer mirror, output side
XCM vss vmid vss vss sky130_fd_pr__nfet_01v8 L=12 W=20 nf=1 mult=1 $ 2 pF, keeps the buffer stable with the preset open
XQM vmid pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ power-down clamp
CW1 pdb vss 7f $ wire, 40 um half-perimeter
CW2 ra vss 7f $ wire
CW3 nr vss 7f $ wire
CW4 tail vss 7f $ wire
CW5 da vss 7f $ wire
CW6 vref vss 7f $ wire
CW7 oa vss 7f $ wire
.ends
