v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} 0 -260 0 0 0.4 0.4 {}
T {Every logic width is twice the first cut's. Mismatch of the 0.13u
devices put about 11 ps (1 sigma) into the static phase error at ss,
and 7 ps at the doubled widths} 0 -200 0 0 0.2 0.2 {}
C {ipin.sym} 40 -160 0 0 {name=p1 lab=ref}
C {ipin.sym} 40 -120 0 0 {name=p2 lab=fb}
C {ipin.sym} 40 -80 0 0 {name=p3 lab=rst_n}
C {opin.sym} 40 -40 0 0 {name=p4 lab=up_n}
C {opin.sym} 40 0 0 0 {name=p5 lab=dn}
C {iopin.sym} 40 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=refb}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 220 90 0 1 {name=l6 lab=refb}
C {lab_pin.sym} 220 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
T {Input inverters, identical on
ref and fb: the nine-gate core
acts on falling edges} 140 175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=M2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 0 0 0 {name=l9 lab=fb}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=fbb}
C {lab_pin.sym} 400 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 400 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 120 0 0 {name=M2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 120 0 0 {name=l13 lab=fb}
C {lab_pin.sym} 400 90 0 1 {name=l14 lab=fbb}
C {lab_pin.sym} 400 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 400 120 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=M3p0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 420 0 0 {name=l17 lab=refb}
C {lab_pin.sym} 220 450 0 1 {name=l18 lab=ra}
C {lab_pin.sym} 220 390 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 220 420 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 420 0 0 {name=M3p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 420 0 0 {name=l21 lab=u}
C {lab_pin.sym} 400 450 0 1 {name=l22 lab=ra}
C {lab_pin.sym} 400 390 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 400 420 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=M3n0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 540 0 0 {name=l25 lab=refb}
C {lab_pin.sym} 220 510 0 1 {name=l26 lab=ra}
C {lab_pin.sym} 220 570 0 1 {name=l27 lab=ra_s0}
C {lab_pin.sym} 220 540 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 540 0 0 {name=M3n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 540 0 0 {name=l29 lab=u}
C {lab_pin.sym} 400 510 0 1 {name=l30 lab=ra_s0}
C {lab_pin.sym} 400 570 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 400 540 0 1 {name=l32 lab=vss}
T {NAND2 n 1.5 (stack) p 1.5:
near-equal rise and fall} 140 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 420 0 0 {name=M4p0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 420 0 0 {name=l33 lab=ra}
C {lab_pin.sym} 580 450 0 1 {name=l34 lab=rb}
C {lab_pin.sym} 580 390 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 420 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 420 0 0 {name=M4p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l37 lab=rc}
C {lab_pin.sym} 760 450 0 1 {name=l38 lab=rb}
C {lab_pin.sym} 760 390 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 760 420 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 540 0 0 {name=M4n0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 540 0 0 {name=l41 lab=ra}
C {lab_pin.sym} 580 510 0 1 {name=l42 lab=rb}
C {lab_pin.sym} 580 570 0 1 {name=l43 lab=rb_s0}
C {lab_pin.sym} 580 540 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 540 0 0 {name=M4n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 540 0 0 {name=l45 lab=rc}
C {lab_pin.sym} 760 510 0 1 {name=l46 lab=rb_s0}
C {lab_pin.sym} 760 570 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 760 540 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 420 0 0 {name=M5p0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 420 0 0 {name=l49 lab=rb}
C {lab_pin.sym} 940 450 0 1 {name=l50 lab=rc}
C {lab_pin.sym} 940 390 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 940 420 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 420 0 0 {name=M5p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 420 0 0 {name=l53 lab=xd}
C {lab_pin.sym} 1120 450 0 1 {name=l54 lab=rc}
C {lab_pin.sym} 1120 390 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 420 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 540 0 0 {name=M5n0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 540 0 0 {name=l57 lab=rb}
C {lab_pin.sym} 940 510 0 1 {name=l58 lab=rc}
C {lab_pin.sym} 940 570 0 1 {name=l59 lab=rc_s0}
C {lab_pin.sym} 940 540 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 540 0 0 {name=M5n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 540 0 0 {name=l61 lab=xd}
C {lab_pin.sym} 1120 510 0 1 {name=l62 lab=rc_s0}
C {lab_pin.sym} 1120 570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1120 540 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 420 0 0 {name=M6p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 420 0 0 {name=l65 lab=ra}
C {lab_pin.sym} 1300 450 0 1 {name=l66 lab=u}
C {lab_pin.sym} 1300 390 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1300 420 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 420 0 0 {name=M6p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 420 0 0 {name=l69 lab=rb}
C {lab_pin.sym} 1480 450 0 1 {name=l70 lab=u}
C {lab_pin.sym} 1480 390 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1480 420 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 420 0 0 {name=M6p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=l73 lab=xd}
C {lab_pin.sym} 1660 450 0 1 {name=l74 lab=u}
C {lab_pin.sym} 1660 390 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1660 420 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 540 0 0 {name=M6n0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 540 0 0 {name=l77 lab=ra}
C {lab_pin.sym} 1300 510 0 1 {name=l78 lab=u}
C {lab_pin.sym} 1300 570 0 1 {name=l79 lab=u_s0}
C {lab_pin.sym} 1300 540 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 540 0 0 {name=M6n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 540 0 0 {name=l81 lab=rb}
C {lab_pin.sym} 1480 510 0 1 {name=l82 lab=u_s0}
C {lab_pin.sym} 1480 570 0 1 {name=l83 lab=u_s1}
C {lab_pin.sym} 1480 540 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 540 0 0 {name=M6n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 540 0 0 {name=l85 lab=xd}
C {lab_pin.sym} 1660 510 0 1 {name=l86 lab=u_s1}
C {lab_pin.sym} 1660 570 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1660 540 0 1 {name=l88 lab=vss}
T {NAND3 n 2.0 (stack of 3)
p 2.0} 1220 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=M7p0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 840 0 0 {name=l89 lab=fbb}
C {lab_pin.sym} 220 870 0 1 {name=l90 lab=fa}
C {lab_pin.sym} 220 810 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 220 840 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 840 0 0 {name=M7p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 840 0 0 {name=l93 lab=d}
C {lab_pin.sym} 400 870 0 1 {name=l94 lab=fa}
C {lab_pin.sym} 400 810 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 400 840 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=M7n0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 960 0 0 {name=l97 lab=fbb}
C {lab_pin.sym} 220 930 0 1 {name=l98 lab=fa}
C {lab_pin.sym} 220 990 0 1 {name=l99 lab=fa_s0}
C {lab_pin.sym} 220 960 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 960 0 0 {name=M7n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 960 0 0 {name=l101 lab=d}
C {lab_pin.sym} 400 930 0 1 {name=l102 lab=fa_s0}
C {lab_pin.sym} 400 990 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 400 960 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 840 0 0 {name=M8p0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 840 0 0 {name=l105 lab=fa}
C {lab_pin.sym} 580 870 0 1 {name=l106 lab=fbl}
C {lab_pin.sym} 580 810 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 580 840 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 840 0 0 {name=M8p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 840 0 0 {name=l109 lab=fc}
C {lab_pin.sym} 760 870 0 1 {name=l110 lab=fbl}
C {lab_pin.sym} 760 810 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 760 840 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 960 0 0 {name=M8n0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 960 0 0 {name=l113 lab=fa}
C {lab_pin.sym} 580 930 0 1 {name=l114 lab=fbl}
C {lab_pin.sym} 580 990 0 1 {name=l115 lab=fbl_s0}
C {lab_pin.sym} 580 960 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 960 0 0 {name=M8n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 960 0 0 {name=l117 lab=fc}
C {lab_pin.sym} 760 930 0 1 {name=l118 lab=fbl_s0}
C {lab_pin.sym} 760 990 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 760 960 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 840 0 0 {name=M9p0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 840 0 0 {name=l121 lab=fbl}
C {lab_pin.sym} 940 870 0 1 {name=l122 lab=fc}
C {lab_pin.sym} 940 810 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 940 840 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 840 0 0 {name=M9p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 840 0 0 {name=l125 lab=xd}
C {lab_pin.sym} 1120 870 0 1 {name=l126 lab=fc}
C {lab_pin.sym} 1120 810 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1120 840 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 960 0 0 {name=M9n0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 960 0 0 {name=l129 lab=fbl}
C {lab_pin.sym} 940 930 0 1 {name=l130 lab=fc}
C {lab_pin.sym} 940 990 0 1 {name=l131 lab=fc_s0}
C {lab_pin.sym} 940 960 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=M9n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 960 0 0 {name=l133 lab=xd}
C {lab_pin.sym} 1120 930 0 1 {name=l134 lab=fc_s0}
C {lab_pin.sym} 1120 990 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1120 960 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 840 0 0 {name=M10p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 840 0 0 {name=l137 lab=fa}
C {lab_pin.sym} 1300 870 0 1 {name=l138 lab=d}
C {lab_pin.sym} 1300 810 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1300 840 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 840 0 0 {name=M10p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 840 0 0 {name=l141 lab=fbl}
C {lab_pin.sym} 1480 870 0 1 {name=l142 lab=d}
C {lab_pin.sym} 1480 810 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1480 840 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 840 0 0 {name=M10p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 840 0 0 {name=l145 lab=xd}
C {lab_pin.sym} 1660 870 0 1 {name=l146 lab=d}
C {lab_pin.sym} 1660 810 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1660 840 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=M10n0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 960 0 0 {name=l149 lab=fa}
C {lab_pin.sym} 1300 930 0 1 {name=l150 lab=d}
C {lab_pin.sym} 1300 990 0 1 {name=l151 lab=d_s0}
C {lab_pin.sym} 1300 960 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 960 0 0 {name=M10n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 960 0 0 {name=l153 lab=fbl}
C {lab_pin.sym} 1480 930 0 1 {name=l154 lab=d_s0}
C {lab_pin.sym} 1480 990 0 1 {name=l155 lab=d_s1}
C {lab_pin.sym} 1480 960 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 960 0 0 {name=M10n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 960 0 0 {name=l157 lab=xd}
C {lab_pin.sym} 1660 930 0 1 {name=l158 lab=d_s1}
C {lab_pin.sym} 1660 990 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1660 960 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1260 0 0 {name=M11p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1260 0 0 {name=l161 lab=ra}
C {lab_pin.sym} 220 1290 0 1 {name=l162 lab=x}
C {lab_pin.sym} 220 1230 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 220 1260 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1260 0 0 {name=M11p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1260 0 0 {name=l165 lab=rb}
C {lab_pin.sym} 400 1290 0 1 {name=l166 lab=x}
C {lab_pin.sym} 400 1230 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 400 1260 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1260 0 0 {name=M11p2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1260 0 0 {name=l169 lab=fa}
C {lab_pin.sym} 580 1290 0 1 {name=l170 lab=x}
C {lab_pin.sym} 580 1230 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 580 1260 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1260 0 0 {name=M11p3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1260 0 0 {name=l173 lab=fbl}
C {lab_pin.sym} 760 1290 0 1 {name=l174 lab=x}
C {lab_pin.sym} 760 1230 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 760 1260 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1380 0 0 {name=M11n0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1380 0 0 {name=l177 lab=ra}
C {lab_pin.sym} 220 1350 0 1 {name=l178 lab=x}
C {lab_pin.sym} 220 1410 0 1 {name=l179 lab=x_s0}
C {lab_pin.sym} 220 1380 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1380 0 0 {name=M11n1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1380 0 0 {name=l181 lab=rb}
C {lab_pin.sym} 400 1350 0 1 {name=l182 lab=x_s0}
C {lab_pin.sym} 400 1410 0 1 {name=l183 lab=x_s1}
C {lab_pin.sym} 400 1380 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1380 0 0 {name=M11n2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1380 0 0 {name=l185 lab=fa}
C {lab_pin.sym} 580 1350 0 1 {name=l186 lab=x_s1}
C {lab_pin.sym} 580 1410 0 1 {name=l187 lab=x_s2}
C {lab_pin.sym} 580 1380 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1380 0 0 {name=M11n3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1380 0 0 {name=l189 lab=fbl}
C {lab_pin.sym} 760 1350 0 1 {name=l190 lab=x_s2}
C {lab_pin.sym} 760 1410 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 760 1380 0 1 {name=l192 lab=vss}
T {NAND4 n 5.0 (stack of 4) p 2.0:
wide n to offset the
four-high stack} 140 1435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1260 0 0 {name=M12p0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1260 0 0 {name=l193 lab=x}
C {lab_pin.sym} 940 1290 0 1 {name=l194 lab=xs}
C {lab_pin.sym} 940 1230 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 940 1260 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1260 0 0 {name=M12p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1260 0 0 {name=l197 lab=rst_n}
C {lab_pin.sym} 1120 1290 0 1 {name=l198 lab=xn}
C {lab_pin.sym} 1120 1230 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1120 1260 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1380 0 0 {name=M12n0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1380 0 0 {name=l201 lab=x}
C {lab_pin.sym} 940 1350 0 1 {name=l202 lab=xn}
C {lab_pin.sym} 940 1410 0 1 {name=l203 lab=xn_s0}
C {lab_pin.sym} 940 1380 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1380 0 0 {name=M12n1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1380 0 0 {name=l205 lab=rst_n}
C {lab_pin.sym} 1120 1350 0 1 {name=l206 lab=xn_s0}
C {lab_pin.sym} 1120 1410 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1120 1380 0 1 {name=l208 lab=vss}
T {NAND2 with rst_n, n 4.0: x low
lets M12pL charge xn through the
2u switch; rst_n low holds both
flip-flops reset through the 1u
pull-up} 860 1435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1260 0 0 {name=M12pL l=0.9u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1260 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1300 1230 0 1 {name=l260 lab=xs}
C {lab_pin.sym} 1300 1290 0 1 {name=l261 lab=xn}
C {lab_pin.sym} 1300 1260 0 1 {name=l262 lab=vdd}
T {Reset delay: 4u/0.9u, gate at vss,
so it always conducts and its
saturation current charges xn} 1220 1305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 1350 0 0 {name=C1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 1320 0 1 {name=l211 lab=xn}
C {lab_pin.sym} 1460 1380 0 1 {name=l212 lab=vss}
T {C1 and the xd inverter's gates
load xn. A PMOS current falls less
from ff to ss than gate delays grow:
the window is 400 to 670 ps over the
corners, against 440 to 890 ps with
an rppd and cap_cmim RC. The pump's
up side needs up to 630 ps (ss) to
come within 5% of full current} 1400 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1260 0 0 {name=M13p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1260 0 0 {name=l213 lab=xn}
C {lab_pin.sym} 1660 1290 0 1 {name=l214 lab=xd}
C {lab_pin.sym} 1660 1230 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1660 1260 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1380 0 0 {name=M13n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1380 0 0 {name=l217 lab=xn}
C {lab_pin.sym} 1660 1350 0 1 {name=l218 lab=xd}
C {lab_pin.sym} 1660 1410 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1660 1380 0 1 {name=l220 lab=vss}
T {xd inverter p 6.0 n 3.0:
drives four gates} 1580 1435 0 0 0.15 0.15 {}
T {p 1.0 n 0.8: light load on u,
like the pass gate on d} 140 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1680 0 0 {name=M14p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1680 0 0 {name=l221 lab=u}
C {lab_pin.sym} 220 1710 0 1 {name=l222 lab=ub}
C {lab_pin.sym} 220 1650 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 220 1680 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=M14n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1800 0 0 {name=l225 lab=u}
C {lab_pin.sym} 220 1770 0 1 {name=l226 lab=ub}
C {lab_pin.sym} 220 1830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 220 1800 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1680 0 0 {name=M15p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1680 0 0 {name=l229 lab=ub}
C {lab_pin.sym} 400 1710 0 1 {name=l230 lab=up_n}
C {lab_pin.sym} 400 1650 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 400 1680 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1800 0 0 {name=M15n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1800 0 0 {name=l233 lab=ub}
C {lab_pin.sym} 400 1770 0 1 {name=l234 lab=up_n}
C {lab_pin.sym} 400 1830 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 400 1800 0 1 {name=l236 lab=vss}
T {Drivers p 4.0, n 2.0 on up_n
and n 3.0 on dn: switch gates
and 5 fF of wire} 320 1855 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1680 0 0 {name=M16p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1680 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 580 1710 0 1 {name=l238 lab=dp}
C {lab_pin.sym} 580 1650 0 1 {name=l239 lab=d}
C {lab_pin.sym} 580 1680 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1800 0 0 {name=M16n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1800 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 580 1770 0 1 {name=l242 lab=d}
C {lab_pin.sym} 580 1830 0 1 {name=l243 lab=dp}
C {lab_pin.sym} 580 1800 0 1 {name=l244 lab=vss}
T {Always-on pass gate matches
the first up_n inverter delay} 500 1855 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1680 0 0 {name=M17p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1680 0 0 {name=l245 lab=dp}
C {lab_pin.sym} 760 1710 0 1 {name=l246 lab=dn}
C {lab_pin.sym} 760 1650 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 760 1680 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1800 0 0 {name=M17n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1800 0 0 {name=l249 lab=dp}
C {lab_pin.sym} 760 1770 0 1 {name=l250 lab=dn}
C {lab_pin.sym} 760 1830 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 760 1800 0 1 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l253 lab=xd}
C {lab_pin.sym} 2000 1830 0 1 {name=l254 lab=vss}
T {xd runs to both
flip-flops, 2 fF} 1940 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2180 1800 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2180 1770 0 1 {name=l255 lab=u}
C {lab_pin.sym} 2180 1830 0 1 {name=l256 lab=vss}
T {1 fF} 2120 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2360 1800 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2360 1770 0 1 {name=l257 lab=d}
C {lab_pin.sym} 2360 1830 0 1 {name=l258 lab=vss}
T {1 fF} 2300 1845 0 0 0.15 0.15 {}
