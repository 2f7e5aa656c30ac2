v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} 0 -300 0 0 0.4 0.4 {}
T {R2 2 kohm, 8 sq, and C3 0.5 pF
pole near 190 MHz. The pump's
switching transients land on C3
and reach C2 averaged over 1 ns.
Costs under 1 deg of margin} 580 -20 0 0 0.2 0.2 {}
T {C2 2.5 pF, pole near 13 MHz
(2.5 fc at the fastest Kv)} 180 -20 0 0 0.2 0.2 {}
T {R1 5 kohm, 19 sq at 260 ohm/sq
Icp R1 = 0.2 V, pump stays
in compliance} 300 -20 0 0 0.2 0.2 {}
T {C1 60 pF, 42 x 320 um2 at 4.47 fF/um2
zero near 0.53 MHz. Vgs about -2.5 V holds
strong inversion over the control range,
and the thick oxide leaks nothing into vc1.
L 8 um: few ohms of channel next to R1} 440 -20 0 0 0.2 0.2 {}
C {iopin.sym} 40 -200 0 0 {name=p13 lab=cp}
C {iopin.sym} 40 -160 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 40 -120 0 0 {name=p2 lab=vc1}
C {iopin.sym} 40 -80 0 0 {name=p3 lab=vddh}
C {iopin.sym} 40 -40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C2 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=p5 lab=vctrl}
C {lab_pin.sym} 200 -70 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 320 -100 0 0 {name=R1 w=1.0e-6 l=19.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -130 0 0 {name=p7 lab=vctrl}
C {lab_pin.sym} 320 -70 0 0 {name=p8 lab=vc1}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -100 0 0 {name=M1 l=8u w=40u ng=4 m=42 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -100 0 0 {name=p9 lab=vc1}
C {lab_pin.sym} 480 -130 0 0 {name=p10 lab=vddh}
C {lab_pin.sym} 480 -70 0 0 {name=p11 lab=vddh}
C {lab_pin.sym} 480 -100 0 0 {name=p12 lab=vddh}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R2 w=1.0e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=p14 lab=cp}
C {lab_pin.sym} 600 -70 0 0 {name=p15 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 720 -100 0 0 {name=C3 model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=p16 lab=cp}
C {lab_pin.sym} 720 -70 0 0 {name=p17 lab=vss}
