v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-starved ring VCO} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 40 -440 0 0 {name=p2 lab=ioff}
C {opin.sym} 40 -400 0 0 {name=p3 lab=out}
C {iopin.sym} 40 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 -320 0 0 {name=p5 lab=vss}
T {Bias} 200 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=MIN l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -200 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 280 -230 0 0 {name=l7 lab=ioff}
C {lab_pin.sym} 280 -170 0 0 {name=l8 lab=src}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=vss}
T {input, moderate inversion near lock;
L 1 um for matching and 1/f} 300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 -100 0 0 {name=RS w=1.0e-6 l=75.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -130 0 0 {name=l10 lab=src}
C {lab_pin.sym} 280 -70 0 0 {name=l11 lab=vss}
T {degeneration, 75 sq, about 20 kohm:
sets Kv near 350 MHz/V at lock} 310 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -380 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -380 0 0 {name=l12 lab=ioff}
C {lab_pin.sym} 280 -350 0 0 {name=l13 lab=ioff}
C {lab_pin.sym} 280 -410 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 280 -380 0 0 {name=l15 lab=vdd}
T {PMOS diode, input current plus the 10 uA
offset pulled out through ioff.
W 4 um keeps Vsg under 0.75 V at ss} 300 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 0 {name=MPM l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -380 0 0 {name=l16 lab=ioff}
C {lab_pin.sym} 580 -350 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 580 -410 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 580 -380 0 0 {name=l19 lab=vdd}
T {copy of the diode current
into the NMOS diode} 600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -200 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 580 -230 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 580 -170 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l23 lab=vss}
T {NMOS diode, same W/L
as the NMOS starve devices} 600 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 -380 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 820 -410 0 0 {name=l24 lab=ioff}
C {lab_pin.sym} 820 -350 0 0 {name=l25 lab=vss}
T {bias line along
the ring, 3 fF} 850 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 820 -200 0 0 {name=CWN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=vss}
T {bias line along
the ring, 3 fF} 850 -210 0 0 0.2 0.2 {}
T {Ring, five stages (in to out)} 200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 80 0 0 {name=MPS1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 80 0 0 {name=l28 lab=ioff}
C {lab_pin.sym} 280 110 0 0 {name=l29 lab=sp1}
C {lab_pin.sym} 280 50 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 280 80 0 0 {name=l31 lab=vdd}
T {starve, 1:1 with the diode} 300 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 180 0 0 {name=MPW1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 180 0 0 {name=l32 lab=out}
C {lab_pin.sym} 280 210 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 280 150 0 0 {name=l34 lab=sp1}
C {lab_pin.sym} 280 180 0 0 {name=l35 lab=vdd}
T {switch, gate cap sets
most of the node load} 300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=MNW1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 280 0 0 {name=l36 lab=out}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 280 310 0 0 {name=l38 lab=sn1}
C {lab_pin.sym} 280 280 0 0 {name=l39 lab=vss}
T {switch, half the PMOS width} 300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 380 0 0 {name=MNS1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 380 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 280 350 0 0 {name=l41 lab=sn1}
C {lab_pin.sym} 280 410 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 280 380 0 0 {name=l43 lab=vss}
T {starve, 1:1 with MND} 300 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 230 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 200 0 0 {name=l44 lab=n1}
C {lab_pin.sym} 440 260 0 0 {name=l45 lab=vss}
T {ring node wire, 2 fF} 470 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 80 0 0 {name=MPS2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 80 0 0 {name=l46 lab=ioff}
C {lab_pin.sym} 580 110 0 0 {name=l47 lab=sp2}
C {lab_pin.sym} 580 50 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 580 80 0 0 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 180 0 0 {name=MPW2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 180 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 580 210 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 580 150 0 0 {name=l52 lab=sp2}
C {lab_pin.sym} 580 180 0 0 {name=l53 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 280 0 0 {name=MNW2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 280 0 0 {name=l54 lab=n1}
C {lab_pin.sym} 580 250 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 580 310 0 0 {name=l56 lab=sn2}
C {lab_pin.sym} 580 280 0 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 380 0 0 {name=MNS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 380 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 580 350 0 0 {name=l59 lab=sn2}
C {lab_pin.sym} 580 410 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 580 380 0 0 {name=l61 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 230 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 740 200 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 740 260 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 80 0 0 {name=MPS3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 80 0 0 {name=l64 lab=ioff}
C {lab_pin.sym} 880 110 0 0 {name=l65 lab=sp3}
C {lab_pin.sym} 880 50 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 880 80 0 0 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 180 0 0 {name=MPW3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 180 0 0 {name=l68 lab=n2}
C {lab_pin.sym} 880 210 0 0 {name=l69 lab=n3}
C {lab_pin.sym} 880 150 0 0 {name=l70 lab=sp3}
C {lab_pin.sym} 880 180 0 0 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 280 0 0 {name=MNW3 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 280 0 0 {name=l72 lab=n2}
C {lab_pin.sym} 880 250 0 0 {name=l73 lab=n3}
C {lab_pin.sym} 880 310 0 0 {name=l74 lab=sn3}
C {lab_pin.sym} 880 280 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 380 0 0 {name=MNS3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 380 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 880 350 0 0 {name=l77 lab=sn3}
C {lab_pin.sym} 880 410 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 880 380 0 0 {name=l79 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 230 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 200 0 0 {name=l80 lab=n3}
C {lab_pin.sym} 1040 260 0 0 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 80 0 0 {name=MPS4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 80 0 0 {name=l82 lab=ioff}
C {lab_pin.sym} 1180 110 0 0 {name=l83 lab=sp4}
C {lab_pin.sym} 1180 50 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1180 80 0 0 {name=l85 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 180 0 0 {name=MPW4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 180 0 0 {name=l86 lab=n3}
C {lab_pin.sym} 1180 210 0 0 {name=l87 lab=n4}
C {lab_pin.sym} 1180 150 0 0 {name=l88 lab=sp4}
C {lab_pin.sym} 1180 180 0 0 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 280 0 0 {name=MNW4 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 280 0 0 {name=l90 lab=n3}
C {lab_pin.sym} 1180 250 0 0 {name=l91 lab=n4}
C {lab_pin.sym} 1180 310 0 0 {name=l92 lab=sn4}
C {lab_pin.sym} 1180 280 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 380 0 0 {name=MNS4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 380 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 1180 350 0 0 {name=l95 lab=sn4}
C {lab_pin.sym} 1180 410 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1180 380 0 0 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 230 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1340 200 0 0 {name=l98 lab=n4}
C {lab_pin.sym} 1340 260 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 80 0 0 {name=MPS5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 80 0 0 {name=l100 lab=ioff}
C {lab_pin.sym} 1480 110 0 0 {name=l101 lab=sp5}
C {lab_pin.sym} 1480 50 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1480 80 0 0 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 180 0 0 {name=MPW5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 180 0 0 {name=l104 lab=n4}
C {lab_pin.sym} 1480 210 0 0 {name=l105 lab=out}
C {lab_pin.sym} 1480 150 0 0 {name=l106 lab=sp5}
C {lab_pin.sym} 1480 180 0 0 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 280 0 0 {name=MNW5 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 280 0 0 {name=l108 lab=n4}
C {lab_pin.sym} 1480 250 0 0 {name=l109 lab=out}
C {lab_pin.sym} 1480 310 0 0 {name=l110 lab=sn5}
C {lab_pin.sym} 1480 280 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 380 0 0 {name=MNS5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 380 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 1480 350 0 0 {name=l113 lab=sn5}
C {lab_pin.sym} 1480 410 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1480 380 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 230 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1640 200 0 0 {name=l116 lab=out}
C {lab_pin.sym} 1640 260 0 0 {name=l117 lab=vss}
T {The stage currents follow f = I / (N C Vdd) only roughly: the next
stage trips near its threshold, so the switch Vth moves f per uA
by about 25% over corners. L 1 um on the starve and mirror devices
keeps the ff corner from running away with its higher Vds.} 200 500 0 0 0.2 0.2 {}
T {Dummy loads, sized as the outbuf's first inverter} 1000 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MPDM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=l118 lab=n1}
C {lab_pin.sym} 1020 -350 0 0 {name=l119 lab=dummy1}
C {lab_pin.sym} 1020 -410 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1020 -380 0 0 {name=l121 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=MNDM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -280 0 0 {name=l122 lab=n1}
C {lab_pin.sym} 1020 -310 0 0 {name=l123 lab=dummy1}
C {lab_pin.sym} 1020 -250 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1020 -280 0 0 {name=l125 lab=vss}
T {so every ring node
sees the same load} 1040 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -380 0 0 {name=MPDM2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -380 0 0 {name=l126 lab=n2}
C {lab_pin.sym} 1220 -350 0 0 {name=l127 lab=dummy2}
C {lab_pin.sym} 1220 -410 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1220 -380 0 0 {name=l129 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MNDM2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -280 0 0 {name=l130 lab=n2}
C {lab_pin.sym} 1220 -310 0 0 {name=l131 lab=dummy2}
C {lab_pin.sym} 1220 -250 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1220 -280 0 0 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -380 0 0 {name=MPDM3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -380 0 0 {name=l134 lab=n3}
C {lab_pin.sym} 1420 -350 0 0 {name=l135 lab=dummy3}
C {lab_pin.sym} 1420 -410 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1420 -380 0 0 {name=l137 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=MNDM3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -280 0 0 {name=l138 lab=n3}
C {lab_pin.sym} 1420 -310 0 0 {name=l139 lab=dummy3}
C {lab_pin.sym} 1420 -250 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1420 -280 0 0 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -380 0 0 {name=MPDM4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -380 0 0 {name=l142 lab=n4}
C {lab_pin.sym} 1620 -350 0 0 {name=l143 lab=dummy4}
C {lab_pin.sym} 1620 -410 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 1620 -380 0 0 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=MNDM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -280 0 0 {name=l146 lab=n4}
C {lab_pin.sym} 1620 -310 0 0 {name=l147 lab=dummy4}
C {lab_pin.sym} 1620 -250 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1620 -280 0 0 {name=l149 lab=vss}
