v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
L 4 -80 40 -100 40 {}
T {pfd_rst} -75 34 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
T {ref_clk} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
T {fb_clk} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {up} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {upb} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {dn} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {dnb} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {vdd} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -35 0 0 0.25 0.25 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref_clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=fb_clk dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pfd_rst dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=up dir=out}
B 5 97.5 17.5 102.5 22.5 {name=upb dir=out}
B 5 97.5 37.5 102.5 42.5 {name=dn dir=out}
B 5 97.5 57.5 102.5 62.5 {name=dnb dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
