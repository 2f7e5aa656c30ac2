v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-starved ring stage} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=in}
C {opin.sym} 40 -440 0 0 {name=p2 lab=out}
C {iopin.sym} 40 -360 0 0 {name=p3 lab=vbp}
C {iopin.sym} 40 -320 0 0 {name=p4 lab=vbn}
C {iopin.sym} 40 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} 40 -240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 80 0 0 {name=MPS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 80 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 280 110 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 280 50 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 280 80 0 0 {name=l31 lab=vdd}
T {starve, 1:1 with the PMOS diode MPD} 300 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 180 0 0 {name=MPW l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 180 0 0 {name=l32 lab=in}
C {lab_pin.sym} 280 210 0 0 {name=l33 lab=out}
C {lab_pin.sym} 280 150 0 0 {name=l34 lab=sp}
C {lab_pin.sym} 280 180 0 0 {name=l35 lab=vdd}
T {switch, gate cap sets
most of the node load} 300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=MNW l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 280 0 0 {name=l36 lab=in}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=out}
C {lab_pin.sym} 280 310 0 0 {name=l38 lab=sn}
C {lab_pin.sym} 280 280 0 0 {name=l39 lab=vss}
T {switch, half the PMOS width} 300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 380 0 0 {name=MNS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 380 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 280 350 0 0 {name=l41 lab=sn}
C {lab_pin.sym} 280 410 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 280 380 0 0 {name=l43 lab=vss}
T {starve, 1:1 with the NMOS diode MND} 300 370 0 0 0.2 0.2 {}
T {The stage currents follow f = I / (N C Vdd) only roughly: the next
stage trips near its threshold, so the switch Vth moves f per uA
by about 25% over corners. L 1 um on the starve devices keeps the
ff corner from running away with its higher Vds.} 200 500 0 0 0.2 0.2 {}
