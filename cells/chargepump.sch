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
C {iopin.sym} 40 0 0 0 {name=p5 lab=cp}
C {iopin.sym} 40 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 80 0 0 {name=p7 lab=vss}
T {References} 200 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MD1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 320 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=rs1}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {Diode 1.5u/1u, the unit of MM1 and MB1,
and the reference of MO1} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 170 0 1 {name=l6 lab=rs1}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
T {Replica switch, one finger
of the down switch} 240 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MM1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 640 -30 0 1 {name=l10 lab=m1}
C {lab_pin.sym} 640 30 0 1 {name=l11 lab=rs2}
C {lab_pin.sym} 640 0 0 1 {name=l12 lab=vss}
T {Copy of iref for the source diode} 560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 200 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 640 170 0 1 {name=l14 lab=rs2}
C {lab_pin.sym} 640 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 640 200 0 1 {name=l16 lab=vss}
T {Replica switch} 560 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MK1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 400 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 640 370 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 640 430 0 1 {name=l19 lab=m1}
C {lab_pin.sym} 640 400 0 1 {name=l20 lab=vss}
T {One finger of MKD, so m1 sits
at the vds of MCD} 560 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 400 0 0 {name=MK2 l=0.2u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 400 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 960 370 0 1 {name=l22 lab=p1}
C {lab_pin.sym} 960 430 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} 960 400 0 1 {name=l24 lab=vdd}
T {One finger of MKU, so p1 sits
at the vsd of MCU} 880 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 200 0 0 {name=MD2 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 200 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 960 170 0 1 {name=l26 lab=rs3}
C {lab_pin.sym} 960 230 0 1 {name=l27 lab=p1}
C {lab_pin.sym} 960 200 0 1 {name=l28 lab=vdd}
T {Source diode, one finger of MCU} 880 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 960 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 960 30 0 1 {name=l31 lab=rs3}
C {lab_pin.sym} 960 0 0 1 {name=l32 lab=vdd}
T {Replica switch, one finger of MSU} 880 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MR5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1280 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l35 lab=rs5}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=vdd}
T {Replica switch, one finger of MSU} 1200 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MM2 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 200 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 1280 170 0 1 {name=l38 lab=rs5}
C {lab_pin.sym} 1280 230 0 1 {name=l39 lab=p2}
C {lab_pin.sym} 1280 200 0 1 {name=l40 lab=vdd}
T {Copy of MD2 for the sink diode} 1200 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MK3 l=0.2u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 400 0 0 {name=l41 lab=vcp}
C {lab_pin.sym} 1280 370 0 1 {name=l42 lab=p2}
C {lab_pin.sym} 1280 430 0 1 {name=l43 lab=vgn}
C {lab_pin.sym} 1280 400 0 1 {name=l44 lab=vdd}
T {As MK2} 1200 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 400 0 0 {name=MK4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 400 0 0 {name=l45 lab=vcn}
C {lab_pin.sym} 1600 370 0 1 {name=l46 lab=vgn}
C {lab_pin.sym} 1600 430 0 1 {name=l47 lab=m2}
C {lab_pin.sym} 1600 400 0 1 {name=l48 lab=vss}
T {As MK1} 1520 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 200 0 0 {name=MD3 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 200 0 0 {name=l49 lab=vgn}
C {lab_pin.sym} 1600 170 0 1 {name=l50 lab=m2}
C {lab_pin.sym} 1600 230 0 1 {name=l51 lab=rs6}
C {lab_pin.sym} 1600 200 0 1 {name=l52 lab=vss}
T {Sink diode, one finger of MCD.
The sink copies MD2 rather than MD1,
so up and down share one reference} 1520 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=MR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 0 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1600 -30 0 1 {name=l54 lab=rs6}
C {lab_pin.sym} 1600 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1600 0 0 1 {name=l56 lab=vss}
T {Replica switch, one finger of MSD} 1520 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l57 lab=iref}
C {lab_pin.sym} 1900 30 0 1 {name=l58 lab=vss}
T {iref line, 36u square} 1840 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 200 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1900 230 0 1 {name=l60 lab=vbp}
T {Source gate line, to vdd so that
supply steps keep Vsg} 1840 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 400 0 0 {name=C8 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l61 lab=vgn}
C {lab_pin.sym} 1900 430 0 1 {name=l62 lab=vss}
T {Sink gate line, 36u square} 1840 445 0 0 0.15 0.15 {}
T {Cascode bias} 200 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MB1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l63 lab=iref}
C {lab_pin.sym} 320 770 0 1 {name=l64 lab=vcp}
C {lab_pin.sym} 320 830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l66 lab=vss}
T {10 uA for the vcp leg} 240 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MBP l=0.2u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l67 lab=vcp}
C {lab_pin.sym} 320 970 0 1 {name=l68 lab=pb}
C {lab_pin.sym} 320 1030 0 1 {name=l69 lab=vcp}
C {lab_pin.sym} 320 1000 0 1 {name=l70 lab=vdd}
T {One finger of MKU, so vcp
follows its Vsg} 240 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RBP w=0.5e-6 l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 300 1230 0 1 {name=l72 lab=pb}
T {60 sq, about 0.16 V at 10 uA,
the vsd left for MCU} 240 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 620 1200 0 0 {name=RBQ w=0.5e-6 l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l74 lab=pc}
T {Equal to RBP, so MBQ
copies the 10 uA} 560 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MBQ l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1000 0 0 {name=l75 lab=vcp}
C {lab_pin.sym} 640 970 0 1 {name=l76 lab=pc}
C {lab_pin.sym} 640 1030 0 1 {name=l77 lab=vcn}
C {lab_pin.sym} 640 1000 0 1 {name=l78 lab=vdd}
T {Copies the vcp leg into vcn.
Fed from vbp it would close a loop
that can rest at zero current} 560 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MBN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 800 0 0 {name=l79 lab=vcn}
C {lab_pin.sym} 640 770 0 1 {name=l80 lab=vcn}
C {lab_pin.sym} 640 830 0 1 {name=l81 lab=nb}
C {lab_pin.sym} 640 800 0 1 {name=l82 lab=vss}
T {One finger of MKD, so vcn
follows its Vgs} 560 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 940 1200 0 0 {name=RBN w=0.5e-6 l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1170 0 1 {name=l83 lab=nb}
C {lab_pin.sym} 940 1230 0 1 {name=l84 lab=vss}
T {80 sq, about 0.2 V at 10 uA,
the vds left for MCD} 880 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 800 0 0 {name=C4 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 940 830 0 1 {name=l86 lab=vcp}
T {Takes the gate charge of MKU
at each turn-on} 880 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 800 0 0 {name=C5 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l87 lab=vcn}
C {lab_pin.sym} 1260 830 0 1 {name=l88 lab=vss}
T {Takes the gate charge of MKD
at each turn-on} 1200 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1000 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l89 lab=nb}
C {lab_pin.sym} 1260 1030 0 1 {name=l90 lab=vss}
T {Holds nb while MAD pulls sd} 1200 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 1000 0 0 {name=C7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 940 1030 0 1 {name=l92 lab=pb}
T {Holds pb while MAU pulls su} 880 1045 0 0 0.15 0.15 {}
T {Up} 200 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MIUP l=0.13u w=2.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 0 {name=l93 lab=up_n}
C {lab_pin.sym} 320 1570 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 320 1630 0 1 {name=l95 lab=up}
C {lab_pin.sym} 320 1600 0 1 {name=l96 lab=vdd}
T {2.35u slows the up turn-on to offset
the pfd's late dn, and puts the static
phase error midway between ss and ff
at 1.08 V. With MIUN, 4.75 um on up_n
against 4.5 um on dn} 240 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MIUN l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1800 0 0 {name=l97 lab=up_n}
C {lab_pin.sym} 320 1770 0 1 {name=l98 lab=up}
C {lab_pin.sym} 320 1830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 1800 0 1 {name=l100 lab=vss}
T {up carries 22.5 um of gate against
16 um on dnb, so 2.4u lets MKU
turn off with MKD} 240 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1600 0 0 {name=MJUP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1600 0 0 {name=l101 lab=up}
C {lab_pin.sym} 640 1570 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 640 1630 0 1 {name=l103 lab=upd_n}
C {lab_pin.sym} 640 1600 0 1 {name=l104 lab=vdd}
T {Second stage, so the switch
opens after the cascode} 560 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1800 0 0 {name=MJUN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1800 0 0 {name=l105 lab=up}
C {lab_pin.sym} 640 1770 0 1 {name=l106 lab=upd_n}
C {lab_pin.sym} 640 1830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 640 1800 0 1 {name=l108 lab=vss}
T {Half of MJUP} 560 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1600 0 0 {name=MGUP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1600 0 0 {name=l109 lab=up}
C {lab_pin.sym} 960 1570 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 960 1630 0 1 {name=l111 lab=gcp}
C {lab_pin.sym} 960 1600 0 1 {name=l112 lab=vdd}
T {Turns MKU off. 8u as MGDP, so that
the up and down cascodes turn off together} 880 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1800 0 0 {name=MGUN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1800 0 0 {name=l113 lab=up}
C {lab_pin.sym} 960 1770 0 1 {name=l114 lab=gcp}
C {lab_pin.sym} 960 1830 0 1 {name=l115 lab=vcp}
C {lab_pin.sym} 960 1800 0 1 {name=l116 lab=vss}
T {Passes vcp to the gate of MKU} 880 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1600 0 0 {name=MSU l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1600 0 0 {name=l117 lab=upd_n}
C {lab_pin.sym} 1280 1570 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1280 1630 0 1 {name=l119 lab=su}
C {lab_pin.sym} 1280 1600 0 1 {name=l120 lab=vdd}
T {Up switch, 1 um fingers equal to MR3} 1200 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1800 0 0 {name=MAU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1800 0 0 {name=l121 lab=up}
C {lab_pin.sym} 1280 1770 0 1 {name=l122 lab=pb}
C {lab_pin.sym} 1280 1830 0 1 {name=l123 lab=su}
C {lab_pin.sym} 1280 1800 0 1 {name=l124 lab=vdd}
T {Holds su at pb while off, so pu
stays at its on voltage and the
pump has no dead zone} 1200 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1600 0 0 {name=MCU l=0.5u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1600 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 1600 1570 0 1 {name=l126 lab=su}
C {lab_pin.sym} 1600 1630 0 1 {name=l127 lab=pu}
C {lab_pin.sym} 1600 1600 0 1 {name=l128 lab=vdd}
T {Source 4 x 12u/0.5u in weak inversion,
for headroom at 1.08 V and cp 0.8 V} 1520 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1800 0 0 {name=MKU l=0.2u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1800 0 0 {name=l129 lab=gcp}
C {lab_pin.sym} 1600 1770 0 1 {name=l130 lab=pu}
C {lab_pin.sym} 1600 1830 0 1 {name=l131 lab=cp}
C {lab_pin.sym} 1600 1800 0 1 {name=l132 lab=vdd}
T {Cascode, gate at vdd when off so
that nothing leaks into cp. 4 x 1.75u
puts as much charge into cp at
turn-off as MKD takes out} 1520 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1600 0 0 {name=CKU model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 1 {name=l197 lab=pu}
C {lab_pin.sym} 1900 1630 0 1 {name=l198 lab=up}
T {3 fF. Lifts pu as MKU turns on, with
the channel charge that MCU would take
300 ps to supply. Larger overshoots
at 1.32 V} 1840 1645 0 0 0.15 0.15 {}
T {Down} 200 2120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MIDP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l133 lab=dn}
C {lab_pin.sym} 320 2170 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 320 2230 0 1 {name=l135 lab=dnb}
C {lab_pin.sym} 320 2200 0 1 {name=l136 lab=vdd}
T {3u with MIDN, 4.5 um on dn} 240 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MIDN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2400 0 0 {name=l137 lab=dn}
C {lab_pin.sym} 320 2370 0 1 {name=l138 lab=dnb}
C {lab_pin.sym} 320 2430 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 320 2400 0 1 {name=l140 lab=vss}
T {Half of MIDP} 240 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2200 0 0 {name=MJDP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 2200 0 0 {name=l141 lab=dnb}
C {lab_pin.sym} 640 2170 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 640 2230 0 1 {name=l143 lab=dnd}
C {lab_pin.sym} 640 2200 0 1 {name=l144 lab=vdd}
T {As MJUP} 560 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2400 0 0 {name=MJDN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2400 0 0 {name=l145 lab=dnb}
C {lab_pin.sym} 640 2370 0 1 {name=l146 lab=dnd}
C {lab_pin.sym} 640 2430 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 640 2400 0 1 {name=l148 lab=vss}
T {Half of MJDP} 560 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2200 0 0 {name=MGDP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2200 0 0 {name=l149 lab=dnb}
C {lab_pin.sym} 960 2170 0 1 {name=l150 lab=vcn}
C {lab_pin.sym} 960 2230 0 1 {name=l151 lab=gcn}
C {lab_pin.sym} 960 2200 0 1 {name=l152 lab=vcn}
T {Passes vcn to the gate of MKD.
Its well is tied to vcn} 880 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2400 0 0 {name=MGDN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2400 0 0 {name=l153 lab=dnb}
C {lab_pin.sym} 960 2370 0 1 {name=l154 lab=gcn}
C {lab_pin.sym} 960 2430 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 960 2400 0 1 {name=l156 lab=vss}
T {Turns MKD off. 1.5u sets the
down tail equal to the up tail} 880 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2600 0 0 {name=MGDT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2600 0 0 {name=l157 lab=dnd}
C {lab_pin.sym} 960 2570 0 1 {name=l158 lab=vcn}
C {lab_pin.sym} 960 2630 0 1 {name=l159 lab=gcn}
C {lab_pin.sym} 960 2600 0 1 {name=l160 lab=vss}
T {Helps MGDP at ss and -40 C,
where its overdrive is small} 880 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2200 0 0 {name=MSD l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2200 0 0 {name=l161 lab=dnd}
C {lab_pin.sym} 1280 2170 0 1 {name=l162 lab=sd}
C {lab_pin.sym} 1280 2230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1280 2200 0 1 {name=l164 lab=vss}
T {Down switch, 0.5 um fingers
equal to the replicas} 1200 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=MAD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2400 0 0 {name=l165 lab=dnb}
C {lab_pin.sym} 1280 2370 0 1 {name=l166 lab=sd}
C {lab_pin.sym} 1280 2430 0 1 {name=l167 lab=nb}
C {lab_pin.sym} 1280 2400 0 1 {name=l168 lab=vss}
T {Holds sd at nb while off} 1200 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2200 0 0 {name=MCD l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2200 0 0 {name=l169 lab=vgn}
C {lab_pin.sym} 1600 2170 0 1 {name=l170 lab=nd}
C {lab_pin.sym} 1600 2230 0 1 {name=l171 lab=sd}
C {lab_pin.sym} 1600 2200 0 1 {name=l172 lab=vss}
T {Sink 4 x 3u/1u, twice the old
finger width for a flatter vds} 1520 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2400 0 0 {name=MKD l=0.3u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2400 0 0 {name=l173 lab=gcn}
C {lab_pin.sym} 1600 2370 0 1 {name=l174 lab=cp}
C {lab_pin.sym} 1600 2430 0 1 {name=l175 lab=nd}
C {lab_pin.sym} 1600 2400 0 1 {name=l176 lab=vss}
T {Cascode, gate at vss when off.
8u/0.3u holds the match within
5% at 1.08 V} 1520 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1900 2200 0 0 {name=CKD model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 2170 0 1 {name=l199 lab=nd}
C {lab_pin.sym} 1900 2230 0 1 {name=l200 lab=dnb}
T {2.4 fF. Pulls nd down as MKD turns
on. Sized with CKU, so that the up and
down tails match} 1840 2245 0 0 0.15 0.15 {}
T {Offset leg} 200 2920 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 3000 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2970 0 1 {name=l177 lab=iref}
C {lab_pin.sym} 300 3030 0 1 {name=l178 lab=go}
T {About 50 kohm, with C3 a 3 MHz
low-pass against the dn kick} 240 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 3000 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l179 lab=go}
C {lab_pin.sym} 620 3030 0 1 {name=l180 lab=vss}
T {About 1 pF} 560 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3000 0 0 {name=MO1 l=1u w=0.975u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3000 0 0 {name=l181 lab=go}
C {lab_pin.sym} 960 2970 0 1 {name=l182 lab=ioff}
C {lab_pin.sym} 960 3030 0 1 {name=l183 lab=rs4}
C {lab_pin.sym} 960 3000 0 1 {name=l184 lab=vss}
T {Offset sink, 0.65 of the diode: 6.5 uA
starts the ring near 57% of 200 MHz at tt} 880 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3200 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3200 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 960 3170 0 1 {name=l186 lab=rs4}
C {lab_pin.sym} 960 3230 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 960 3200 0 1 {name=l188 lab=vss}
T {Replica switch} 880 3245 0 0 0.15 0.15 {}
T {Wire loads} 200 3520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 3600 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 3570 0 1 {name=l189 lab=iref}
C {lab_pin.sym} 300 3630 0 1 {name=l190 lab=vss}
T {iref line, 5 fF} 240 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 3600 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 3570 0 1 {name=l191 lab=vbp}
C {lab_pin.sym} 620 3630 0 1 {name=l192 lab=vss}
T {Source gate line,
5 fF} 560 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 940 3600 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 3570 0 1 {name=l193 lab=su}
C {lab_pin.sym} 940 3630 0 1 {name=l194 lab=vss}
T {1 fF} 880 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3600 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 3570 0 1 {name=l195 lab=sd}
C {lab_pin.sym} 1260 3630 0 1 {name=l196 lab=vss}
T {1 fF} 1200 3645 0 0 0.15 0.15 {}
