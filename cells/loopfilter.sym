v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
B 4 -60 -70 60 50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=cp dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vctrl dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vc1 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=vddh dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {cp} -55 -56 0 0 0.2 0.2 {}
T {vctrl} -55 -36 0 0 0.2 0.2 {}
T {vc1} -55 -16 0 0 0.2 0.2 {}
T {vddh} -55 4 0 0 0.2 0.2 {}
T {vss} -55 24 0 0 0.2 0.2 {}
T {@symname} 0 -85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
