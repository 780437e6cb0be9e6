v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
L 4 -80 0 -100 0 {}
T {up} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
T {dn} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {ph_in} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {ph_out} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=dn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ph_in dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ph_out dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
