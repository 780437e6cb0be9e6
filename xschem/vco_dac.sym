v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
L 4 -80 0 -100 0 {}
T {b0} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
T {b1} -75 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
T {b2} -75 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
T {b3} -75 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
T {b4} -75 74 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
T {vctrl} -75 94 0 0 0.2 0.2 {}
L 4 -80 120 -100 120 {}
T {pd} -75 114 0 0 0.2 0.2 {}
L 4 -80 140 -100 140 {}
T {filt_byp} -75 134 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {ibias} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {itail} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 165 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=b0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=b2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=b3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=b4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=vctrl dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ibias dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=pd dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=filt_byp dir=in}
B 5 97.5 17.5 102.5 22.5 {name=itail dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
