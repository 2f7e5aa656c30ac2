v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge pump and bias} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} 40 -160 0 0 {name=p1 lab=up_n}
C {ipin.sym} 40 -120 0 0 {name=p2 lab=dn}
C {iopin.sym} 40 -80 0 0 {name=p3 lab=iref}
C {iopin.sym} 40 -40 0 0 {name=p4 lab=ioff}
C {iopin.sym} 40 0 0 0 {name=p5 lab=vctrl}
C {iopin.sym} 40 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MD1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=rs1}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {Diode 1.5u/1u: one finger of the sink} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 90 0 1 {name=l6 lab=rs1}
C {lab_pin.sym} 320 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l8 lab=vss}
T {Replica switch, 1/4 of the sink
switch at 1/4 of its current} 240 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MM1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=rs2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {Mirror 1:1 into the pmos diode} 540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 90 0 1 {name=l14 lab=rs2}
C {lab_pin.sym} 620 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l16 lab=vss}
T {Replica switch} 540 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MD2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 920 150 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 920 90 0 1 {name=l19 lab=rs3}
C {lab_pin.sym} 920 120 0 1 {name=l20 lab=vdd}
T {Diode 3u/0.5u: one finger of the source} 840 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l22 lab=rs3}
C {lab_pin.sym} 920 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vdd}
T {Replica switch, 1/4 of the
source switch} 840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 60 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 1200 90 0 1 {name=l26 lab=vss}
T {Sink gate line, 36u square:
holds the switching kick to a few mV} 1140 105 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 60 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1400 90 0 1 {name=l28 lab=vbp}
T {Source gate line, to vdd so that
supply steps keep Vsg} 1340 105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MSU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l29 lab=up_n}
C {lab_pin.sym} 320 430 0 1 {name=l30 lab=su}
C {lab_pin.sym} 320 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 400 0 1 {name=l32 lab=vdd}
T {Up switch: under 20 mV at 40 uA} 240 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MAU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l33 lab=up_n}
C {lab_pin.sym} 320 490 0 1 {name=l34 lab=su}
C {lab_pin.sym} 320 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l36 lab=vss}
T {Pulls su to vss when the switch opens,
so the source cuts off in tens of ps} 240 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=MCU l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 460 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 620 490 0 1 {name=l38 lab=vctrl}
C {lab_pin.sym} 620 430 0 1 {name=l39 lab=su}
C {lab_pin.sym} 620 460 0 1 {name=l40 lab=vdd}
T {Source 4 x 3u/0.5u: W L Vov equal to
the sink, so the tails match} 540 505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=MCD l=1u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 760 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 620 730 0 1 {name=l42 lab=vctrl}
C {lab_pin.sym} 620 790 0 1 {name=l43 lab=sd}
C {lab_pin.sym} 620 760 0 1 {name=l44 lab=vss}
T {Sink 4 x 1.5u/1u, 40 uA} 540 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MAD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 320 730 0 1 {name=l46 lab=sd}
C {lab_pin.sym} 320 670 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 700 0 1 {name=l48 lab=vdd}
T {Pulls sd to vdd when the switch opens} 240 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=MSD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 820 0 0 {name=l49 lab=dn}
C {lab_pin.sym} 320 790 0 1 {name=l50 lab=sd}
C {lab_pin.sym} 320 850 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 820 0 1 {name=l52 lab=vss}
T {Down switch: under 20 mV at 40 uA} 240 865 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1050 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1020 0 1 {name=l53 lab=iref}
C {lab_pin.sym} 300 1080 0 1 {name=l54 lab=go}
T {About 50 kohm, with C3 a 3 MHz
low-pass against the dn kick} 240 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 1080 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1050 0 1 {name=l55 lab=go}
C {lab_pin.sym} 500 1110 0 1 {name=l56 lab=vss}
T {About 1 pF} 440 1125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1050 0 0 {name=MO1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1050 0 0 {name=l57 lab=go}
C {lab_pin.sym} 770 1020 0 1 {name=l58 lab=ioff}
C {lab_pin.sym} 770 1080 0 1 {name=l59 lab=rs4}
C {lab_pin.sym} 770 1050 0 1 {name=l60 lab=vss}
T {Offset sink 1:1 with the diode} 690 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1170 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 770 1140 0 1 {name=l62 lab=rs4}
C {lab_pin.sym} 770 1200 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 770 1170 0 1 {name=l64 lab=vss}
T {Replica switch} 690 1215 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l65 lab=iref}
C {lab_pin.sym} 1300 430 0 1 {name=l66 lab=vss}
T {Sink gate line,
5 fF} 1240 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 400 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1450 370 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 1450 430 0 1 {name=l68 lab=vss}
T {Source gate line,
5 fF} 1390 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l69 lab=su}
C {lab_pin.sym} 1600 430 0 1 {name=l70 lab=vss}
T {1 fF} 1540 445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1750 400 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1750 370 0 1 {name=l71 lab=sd}
C {lab_pin.sym} 1750 430 0 1 {name=l72 lab=vss}
T {1 fF} 1690 445 0 0 0.15 0.15 {}
