v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
B 4 -60 -90 60 90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=up_n dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dn dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ioff dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=cp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {up_n} -55 -66 0 0 0.2 0.2 {}
T {dn} -55 -46 0 0 0.2 0.2 {}
T {iref} -55 -26 0 0 0.2 0.2 {}
T {ioff} -55 -6 0 0 0.2 0.2 {}
T {cp} -55 14 0 0 0.2 0.2 {}
T {vdd} -55 34 0 0 0.2 0.2 {}
T {vss} -55 54 0 0 0.2 0.2 {}
T {@symname} 0 -105 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
