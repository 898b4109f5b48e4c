v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S1 PMOS, phase 1 top switch} -20 -140 0 0 0.3 0.3 {}
T {S2 NMOS, phase 1 bottom plate to output} 180 -140 0 0 0.3 0.3 {}
T {S3 NMOS, phase 2 top plate to output} 380 -140 0 0 0.3 0.3 {}
T {S4 NMOS, phase 2 bottom plate to ground} 580 -140 0 0 0.3 0.3 {}
T {CFLY, top plate CT, bottom plate CB on Metal5} 780 -140 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=G1B}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=G2}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=G3}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=G4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
comment="about 600 ohm at 2.7 V gate drive, so S1 plus S2 settle CFLY to 90% in phase 1 at slow; wider only adds drive charge"}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G1B}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=CT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="source at VOUT with body effect, only 1.6 V of gate drive at 2.7 V"}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=G2}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=CB}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="kept weak against S4, so at start-up the discharge of CT cannot pull CB below ground; phase 2 lasts a whole clock period"}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=G3}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=CT}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="four times S3, full gate drive from a grounded source"}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=G4}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=CB}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X
comment="10 pF"}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=CT}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=CB}
T {plate and wire estimates} 780 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C2 model=cparasitic C=70f spiceprefix=X
comment="Metal5 bottom plate over field, 6700 um2"}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=CB}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C3 model=cparasitic C=25f spiceprefix=X
comment="top plate wiring"}
C {lab_pin.sym} 900 170 0 0 {name=l21 lab=CT}
C {lab_pin.sym} 900 230 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l23 lab=VOUT}
C {lab_pin.sym} 1000 230 0 0 {name=l24 lab=VSS}
