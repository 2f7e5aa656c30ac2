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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
B 4 -60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=in dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {in} -55 -66 0 0 0.2 0.2 {}
T {out} -55 -26 0 0 0.2 0.2 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
T {vss} -55 54 0 0 0.2 0.2 {}
T {@symname} 0 -115 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
