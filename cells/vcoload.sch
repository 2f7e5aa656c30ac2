v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring node load} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 40 -320 0 0 {name=p1 lab=in}
C {opin.sym} 40 -280 0 0 {name=p2 lab=out}
C {iopin.sym} 40 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} 40 -200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -200 0 0 {name=l5 lab=in}
C {lab_pin.sym} 280 -170 0 0 {name=l6 lab=out}
C {lab_pin.sym} 280 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -100 0 0 {name=l9 lab=in}
C {lab_pin.sym} 280 -130 0 0 {name=l10 lab=out}
C {lab_pin.sym} 280 -70 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=vss}
T {minimum inverter: one on every ring node, so
each node sees the same load; the last one
drives the outbuf, the others drive nothing} 300 -50 0 0 0.2 0.2 {}
