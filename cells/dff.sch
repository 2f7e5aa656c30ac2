v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Master-slave flip-flop, rising edge, reset low clears q} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} 40 -460 0 0 {name=p1 lab=clk}
C {ipin.sym} 40 -420 0 0 {name=p2 lab=d}
C {ipin.sym} 40 -380 0 0 {name=p3 lab=rst_n}
C {opin.sym} 40 -340 0 0 {name=p4 lab=q}
C {opin.sym} 40 -300 0 0 {name=p5 lab=qb}
C {iopin.sym} 40 -260 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 -220 0 0 {name=p7 lab=vss}
T {Clock} 200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -380 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -380 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 280 -350 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 280 -410 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 280 -380 0 0 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -280 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -280 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 280 -310 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 280 -250 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 -280 0 0 {name=l15 lab=vss}
T {minimum inverters,
one clock pin load} 300 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -380 0 0 {name=MPC2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -380 0 0 {name=l16 lab=ckb}
C {lab_pin.sym} 480 -350 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 480 -410 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 480 -380 0 0 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -280 0 0 {name=MNC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -280 0 0 {name=l20 lab=ckb}
C {lab_pin.sym} 480 -310 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 480 -250 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 480 -280 0 0 {name=l23 lab=vss}
T {Master} 200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l24 lab=ckb}
C {lab_pin.sym} 280 -30 0 0 {name=l25 lab=d}
C {lab_pin.sym} 280 30 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 280 0 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 100 0 0 {name=MPT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 100 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 280 130 0 0 {name=l29 lab=d}
C {lab_pin.sym} 280 70 0 0 {name=l30 lab=m1}
C {lab_pin.sym} 280 100 0 0 {name=l31 lab=vdd}
T {open while clk is low,
minimum sizes} 300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MPMA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l32 lab=m1}
C {lab_pin.sym} 480 30 0 0 {name=l33 lab=m2}
C {lab_pin.sym} 480 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MPMB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l36 lab=rst_n}
C {lab_pin.sym} 580 30 0 0 {name=l37 lab=m2}
C {lab_pin.sym} 580 -30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MNMA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l40 lab=m1}
C {lab_pin.sym} 480 70 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 480 130 0 0 {name=l42 lab=mx}
C {lab_pin.sym} 480 100 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MNMB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 0 {name=l44 lab=rst_n}
C {lab_pin.sym} 480 170 0 0 {name=l45 lab=mx}
C {lab_pin.sym} 480 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l47 lab=vss}
T {reset forces m2 high} 500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MPM l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 0 0 0 {name=l48 lab=m2}
C {lab_pin.sym} 780 30 0 0 {name=l49 lab=m3}
C {lab_pin.sym} 780 -30 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MNM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 100 0 0 {name=l52 lab=m2}
C {lab_pin.sym} 780 70 0 0 {name=l53 lab=m3}
C {lab_pin.sym} 780 130 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l56 lab=ck}
C {lab_pin.sym} 980 -30 0 0 {name=l57 lab=m3}
C {lab_pin.sym} 980 30 0 0 {name=l58 lab=m1}
C {lab_pin.sym} 980 0 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=MPT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 100 0 0 {name=l60 lab=ckb}
C {lab_pin.sym} 980 130 0 0 {name=l61 lab=m3}
C {lab_pin.sym} 980 70 0 0 {name=l62 lab=m1}
C {lab_pin.sym} 980 100 0 0 {name=l63 lab=vdd}
T {holds while clk is high} 1000 150 0 0 0.2 0.2 {}
T {Slave} 200 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MNT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l64 lab=ck}
C {lab_pin.sym} 280 370 0 0 {name=l65 lab=m2}
C {lab_pin.sym} 280 430 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 280 400 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MPT3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 500 0 0 {name=l68 lab=ckb}
C {lab_pin.sym} 280 530 0 0 {name=l69 lab=m2}
C {lab_pin.sym} 280 470 0 0 {name=l70 lab=s1}
C {lab_pin.sym} 280 500 0 0 {name=l71 lab=vdd}
T {open while clk is high} 300 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 400 0 0 {name=l72 lab=s1}
C {lab_pin.sym} 480 430 0 0 {name=l73 lab=s2}
C {lab_pin.sym} 480 370 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 500 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 500 0 0 {name=l76 lab=s1}
C {lab_pin.sym} 480 470 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 480 530 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=MPSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 400 0 0 {name=l80 lab=s2}
C {lab_pin.sym} 680 430 0 0 {name=l81 lab=s3}
C {lab_pin.sym} 680 370 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 400 0 0 {name=MPSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 400 0 0 {name=l84 lab=rst_n}
C {lab_pin.sym} 780 430 0 0 {name=l85 lab=s3}
C {lab_pin.sym} 780 370 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 500 0 0 {name=MNSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 500 0 0 {name=l88 lab=s2}
C {lab_pin.sym} 680 470 0 0 {name=l89 lab=s3}
C {lab_pin.sym} 680 530 0 0 {name=l90 lab=sx}
C {lab_pin.sym} 680 500 0 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=MNSB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 600 0 0 {name=l92 lab=rst_n}
C {lab_pin.sym} 680 570 0 0 {name=l93 lab=sx}
C {lab_pin.sym} 680 630 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l95 lab=vss}
T {reset forces s1 high
through T4} 700 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 400 0 0 {name=l96 lab=ckb}
C {lab_pin.sym} 980 370 0 0 {name=l97 lab=s3}
C {lab_pin.sym} 980 430 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 980 400 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 500 0 0 {name=MPT4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 500 0 0 {name=l100 lab=ck}
C {lab_pin.sym} 980 530 0 0 {name=l101 lab=s3}
C {lab_pin.sym} 980 470 0 0 {name=l102 lab=s1}
C {lab_pin.sym} 980 500 0 0 {name=l103 lab=vdd}
T {holds while clk is low} 1000 550 0 0 0.2 0.2 {}
T {Outputs} 1200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l104 lab=s1}
C {lab_pin.sym} 1280 30 0 0 {name=l105 lab=q}
C {lab_pin.sym} 1280 -30 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MNQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 100 0 0 {name=l108 lab=s1}
C {lab_pin.sym} 1280 70 0 0 {name=l109 lab=q}
C {lab_pin.sym} 1280 130 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l111 lab=vss}
T {buffered, q drives the next
clock pin and its wire} 1300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MPQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 0 0 0 {name=l112 lab=s2}
C {lab_pin.sym} 1480 30 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 1480 -30 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=MNQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 100 0 0 {name=l116 lab=s2}
C {lab_pin.sym} 1480 70 0 0 {name=l117 lab=qb}
C {lab_pin.sym} 1480 130 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l119 lab=vss}
