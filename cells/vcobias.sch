v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO bias: degenerated input and the starve gate lines} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 40 -440 0 0 {name=p2 lab=ioff}
C {iopin.sym} 40 -400 0 0 {name=p3 lab=vbn}
C {iopin.sym} 40 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 -320 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=MIN l=3.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -200 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 280 -230 0 0 {name=l7 lab=ioff}
C {lab_pin.sym} 280 -170 0 0 {name=l8 lab=src}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=vss}
T {input, W/L 1.5/3.5 so that it runs in strong
inversion near the point where Vgs no longer
moves with temperature: the lock point then
moves less from ss at -40 C to ff at 85 C} 300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 -100 0 0 {name=RS w=1.0e-6 l=21.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -130 0 0 {name=l10 lab=src}
C {lab_pin.sym} 280 -70 0 0 {name=l11 lab=vss}
T {degeneration, 21 sq, about 5.5 kohm:
with the input's own 1/gm, Kv of 400 to
520 MHz/V at lock over corners and readings} 310 -110 0 0 0.2 0.2 {}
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
