v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} 40 -320 0 0 {name=p1 lab=in}
C {opin.sym} 40 -280 0 0 {name=p2 lab=out}
C {iopin.sym} 40 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} 40 -200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MP2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -200 0 0 {name=l13 lab=in}
C {lab_pin.sym} 540 -170 0 0 {name=l14 lab=b2}
C {lab_pin.sym} 540 -230 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 540 -200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MN2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -100 0 0 {name=l17 lab=in}
C {lab_pin.sym} 540 -130 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 540 -70 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l20 lab=vss}
T {x3 the stage load} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MP3 l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -200 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 800 -170 0 0 {name=l22 lab=b3}
C {lab_pin.sym} 800 -230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 800 -200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=MN3 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -100 0 0 {name=l25 lab=b2}
C {lab_pin.sym} 800 -130 0 0 {name=l26 lab=b3}
C {lab_pin.sym} 800 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 800 -100 0 0 {name=l28 lab=vss}
T {x3.9} 820 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=MP4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 0 {name=l29 lab=b3}
C {lab_pin.sym} 1060 -170 0 0 {name=l30 lab=out}
C {lab_pin.sym} 1060 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 -200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MN4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -100 0 0 {name=l33 lab=b3}
C {lab_pin.sym} 1060 -130 0 0 {name=l34 lab=out}
C {lab_pin.sym} 1060 -70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1060 -100 0 0 {name=l36 lab=vss}
T {x2.9, 200 fF plus the dff
with edges under 150 ps at ss} 1080 -50 0 0 0.2 0.2 {}
