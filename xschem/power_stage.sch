v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every supply symbol carries global=false. Without it xschem writes .GLOBAL VIN
and VSS, which would join the supplies of every cell in the netlist.} -460 -170 0 0 0.2 0.2 {}
T {S1, VIN TO TOP PLATE, PHASE 1} -80 -110 0 0 0.4 0.4 {}
T {about 600 ohm at 2.7 V of gate drive,
so S1 and S2 settle CFLY to 90% in
phase 1 at slow. Wider only adds
drive charge} 100 -26 0 0 0.2 0.2 {}
T {S2, BOTTOM PLATE TO VOUT, PHASE 1} 320 210 0 0 0.4 0.4 {}
T {source at VOUT with body effect,
only 1.6 V of gate drive at 2.7 V} 500 274 0 0 0.2 0.2 {}
T {S3, TOP PLATE TO VOUT, PHASE 2} 320 40 0 0 0.4 0.4 {}
T {kept weak against S4, so at start-up
the discharge of CT cannot pull CB
below ground. Phase 2 lasts a whole
clock period} 500 104 0 0 0.2 0.2 {}
T {S4, BOTTOM PLATE TO VSS, PHASE 2} -80 380 0 0 0.4 0.4 {}
T {four times S3, full gate
drive from a grounded source} 100 274 0 0 0.2 0.2 {}
T {FLYING CAPACITOR} -440 20 0 0 0.4 0.4 {}
T {10 pF, bottom plate
CB on Metal5} -160 170 0 0 0.2 0.2 {}
T {Metal5 bottom plate
over field, 6700 um2} -310 275 0 0 0.2 0.2 {}
T {top plate wiring} -310 105 0 0 0.2 0.2 {}
T {output wiring} 1030 275 0 0 0.2 0.2 {}
N -80 0 -20 0 {lab=G1B}
N 320 300 380 300 {lab=G2}
N 320 130 380 130 {lab=G3}
N -80 300 -20 300 {lab=G4}
N 20 30 20 100 {lab=CT}
N 20 100 20 155 {lab=CT}
N 20 100 420 100 {lab=CT}
N -400 100 20 100 {lab=CT}
N 20 215 20 270 {lab=CB}
N 20 270 420 270 {lab=CB}
N -400 270 20 270 {lab=CB}
N 420 160 420 190 {lab=VOUT}
N 420 190 900 190 {lab=VOUT}
N 900 190 900 240 {lab=VOUT}
N 420 330 420 360 {lab=VOUT}
N 420 360 900 360 {lab=VOUT}
N 900 240 900 360 {lab=VOUT}
N 900 240 940 240 {lab=VOUT}
N 940 240 980 240 {lab=VOUT}
N 940 240 940 270 {lab=VOUT}
C {iopin.sym} -440 -100 0 1 {name=p1 lab=VIN}
C {iopin.sym} -440 -70 0 1 {name=p2 lab=VSS}
C {iopin.sym} 980 240 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -80 0 0 0 {name=p4 lab=G1B}
C {ipin.sym} 320 300 0 0 {name=p5 lab=G2}
C {ipin.sym} 320 130 0 0 {name=p6 lab=G3}
C {ipin.sym} -80 300 0 0 {name=p7 lab=G4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VIN}
C {vdd.sym} 20 -30 0 0 {name=l2 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 300 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 130 0 0 {name=M3 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M4 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 1 {name=l5 lab=VSS}
C {gnd.sym} 20 330 0 0 {name=l6 lab=VSS global=false}
C {sg13g2_pr/cap_cmim.sym} 20 185 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 300 100 0 0 {name=l7 lab=CT}
C {lab_wire.sym} 300 270 0 0 {name=l8 lab=CB}
C {sg13g2_pr/cap_cpara.sym} -400 300 0 0 {name=C2 model=cparasitic C=70f spiceprefix=X}
C {gnd.sym} -400 330 0 0 {name=l9 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} -400 130 0 0 {name=C3 model=cparasitic C=25f spiceprefix=X}
C {gnd.sym} -400 160 0 0 {name=l10 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 940 300 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {gnd.sym} 940 330 0 0 {name=l11 lab=VSS global=false}
