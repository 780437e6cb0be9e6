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
L 4 80 0 100 0 {}
T {vtop} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {p1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {n1} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {p2} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {n2} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {p3} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {n3} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {vss} 75 134 0 1 0.2 0.2 {}
T {@symname} 0 165 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.25 0.25 {hcenter=true}
B 5 97.5 -2.5 102.5 2.5 {name=vtop dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=p1 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=n1 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=p2 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=n2 dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=p3 dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=n3 dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
