v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 -80 120 -60 120 {}
B 4 -60 -140 60 140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=in dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=out dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
T {in} -55 -126 0 0 0.2 0.2 {}
T {out} -55 -86 0 0 0.2 0.2 {}
T {vbp} -55 -6 0 0 0.2 0.2 {}
T {vbn} -55 34 0 0 0.2 0.2 {}
T {vdd} -55 74 0 0 0.2 0.2 {}
T {vss} -55 114 0 0 0.2 0.2 {}
T {@symname} 0 -175 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
