v {xschem version=3.4.5 file_version=1.2 generator="tools/comparator_sch.py, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=NCAS}
C {opin.sym} -400 -20 0 0 {name=p7 lab=COMP}
T {FIRST STAGE} -20 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
comment="8 IB, sets the slew of X"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="input pair, 2 um long for matching"}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=X}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="input pair, 2 um long for matching"}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=D}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="4 IB at the density of the NCAS master"}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=D}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=NCAS}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=D1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="4 IB at the density of the NCAS master"}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=NCAS}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=X1}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="mirror at 4 IB, long for matching"}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=D}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="mirror at 4 IB, long for matching"}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=D}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {CLAMP OF X} -20 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="IB for the clamp reference"}
C {lab_pin.sym} 20 220 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=PBIAS}
C {lab_pin.sym} 20 280 0 0 {name=l31 lab=CLH}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="puts CLH one follower VGS above CLM"}
C {lab_pin.sym} 220 220 0 0 {name=l33 lab=CLH}
C {lab_pin.sym} 180 250 0 0 {name=l34 lab=CLH}
C {lab_pin.sym} 220 280 0 0 {name=l35 lab=CLM}
C {lab_pin.sym} 220 250 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="same density as M6, so CLM tracks D"}
C {lab_pin.sym} 420 220 0 0 {name=l37 lab=CLM}
C {lab_pin.sym} 380 250 0 0 {name=l38 lab=CLM}
C {lab_pin.sym} 420 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M11 l=5u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="low clamp, IB/8 at balance, small gate to keep X light"}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=VIN}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=CLH}
C {lab_pin.sym} 620 280 0 0 {name=l43 lab=X}
C {lab_pin.sym} 620 250 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M12 l=5u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="high clamp, IB/8 at balance, small gate to keep X light"}
C {lab_pin.sym} 820 220 0 0 {name=l45 lab=X}
C {lab_pin.sym} 780 250 0 0 {name=l46 lab=X}
C {lab_pin.sym} 820 280 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l48 lab=VSS}
T {SECOND STAGE} -20 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M13 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="4 IB at balance against M14, short to keep X light"}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=Y}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=X}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="4 IB load"}
C {lab_pin.sym} 220 470 0 0 {name=l53 lab=VIN}
C {lab_pin.sym} 180 500 0 0 {name=l54 lab=PBIAS}
C {lab_pin.sym} 220 530 0 0 {name=l55 lab=Y}
C {lab_pin.sym} 220 500 0 0 {name=l56 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=M15 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="below 1 nA, pulls Y low while the bias is off"}
C {lab_pin.sym} 420 470 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 380 500 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} 420 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l60 lab=VSS}
T {OUTPUT STAGE} -20 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="turns on about 0.7 V below VIN"}
C {lab_pin.sym} 20 720 0 0 {name=l61 lab=VIN}
C {lab_pin.sym} -20 750 0 0 {name=l62 lab=Y}
C {lab_pin.sym} 20 780 0 0 {name=l63 lab=Z}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 750 0 0 {name=M17 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum gate on Y"}
C {lab_pin.sym} 220 720 0 0 {name=l65 lab=Z}
C {lab_pin.sym} 180 750 0 0 {name=l66 lab=Y}
C {lab_pin.sym} 220 780 0 0 {name=l67 lab=Z1}
C {lab_pin.sym} 220 750 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="4 IB limit on the fall of Z"}
C {lab_pin.sym} 420 720 0 0 {name=l69 lab=Z1}
C {lab_pin.sym} 380 750 0 0 {name=l70 lab=CLM}
C {lab_pin.sym} 420 780 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 750 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=M19 l=2u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="weak, Z has slow edges"}
C {lab_pin.sym} 620 720 0 0 {name=l73 lab=VIN}
C {lab_pin.sym} 580 750 0 0 {name=l74 lab=Z}
C {lab_pin.sym} 620 780 0 0 {name=l75 lab=W1}
C {lab_pin.sym} 620 750 0 0 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 750 0 0 {name=M20 l=2u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="weak, Z has slow edges"}
C {lab_pin.sym} 820 720 0 0 {name=l77 lab=W1}
C {lab_pin.sym} 780 750 0 0 {name=l78 lab=Z}
C {lab_pin.sym} 820 780 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 750 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 750 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="taper"}
C {lab_pin.sym} 1020 720 0 0 {name=l81 lab=VIN}
C {lab_pin.sym} 980 750 0 0 {name=l82 lab=W1}
C {lab_pin.sym} 1020 780 0 0 {name=l83 lab=W2}
C {lab_pin.sym} 1020 750 0 0 {name=l84 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=M22 l=0.6u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="taper"}
C {lab_pin.sym} 1220 720 0 0 {name=l85 lab=W2}
C {lab_pin.sym} 1180 750 0 0 {name=l86 lab=W1}
C {lab_pin.sym} 1220 780 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 750 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 750 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="latch input plus 10 fF in under 1 ns"}
C {lab_pin.sym} 1420 720 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} 1380 750 0 0 {name=l90 lab=W2}
C {lab_pin.sym} 1420 780 0 0 {name=l91 lab=COMP}
C {lab_pin.sym} 1420 750 0 0 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 750 0 0 {name=M24 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="latch input plus 10 fF in under 1 ns"}
C {lab_pin.sym} 1620 720 0 0 {name=l93 lab=COMP}
C {lab_pin.sym} 1580 750 0 0 {name=l94 lab=W2}
C {lab_pin.sym} 1620 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 750 0 0 {name=l96 lab=VSS}
T {WIRE LOADS} -20 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 C=2f model=cparasitic spiceprefix=X
comment="wire estimate"}
C {lab_pin.sym} 0 970 0 0 {name=l97 lab=X}
C {lab_pin.sym} 0 1030 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C2 C=2f model=cparasitic spiceprefix=X
comment="wire estimate"}
C {lab_pin.sym} 200 970 0 0 {name=l99 lab=Y}
C {lab_pin.sym} 200 1030 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C3 C=2f model=cparasitic spiceprefix=X
comment="wire estimate"}
C {lab_pin.sym} 400 970 0 0 {name=l101 lab=Z}
C {lab_pin.sym} 400 1030 0 0 {name=l102 lab=VSS}
