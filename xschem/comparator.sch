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
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="mirror at 4 IB, small gate to keep the D pole fast"}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=D}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="mirror at 4 IB, small gate to keep the D pole fast"}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=D}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {CLAMP OF X} -20 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="IB/2 for the clamp reference, which nothing else loads"}
C {lab_pin.sym} 20 220 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=PBIAS}
C {lab_pin.sym} 20 280 0 0 {name=l31 lab=CLH}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M9 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="puts CLH one follower VGS above CLM"}
C {lab_pin.sym} 220 220 0 0 {name=l33 lab=CLH}
C {lab_pin.sym} 180 250 0 0 {name=l34 lab=CLH}
C {lab_pin.sym} 220 280 0 0 {name=l35 lab=CLM}
C {lab_pin.sym} 220 250 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M10 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M13 l=0.7u w=0.95u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="about 6 IB at the balance of X, short to keep X light"}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=YC}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=X}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=M14 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="cascode, keeps the swing of Y off X"}
C {lab_pin.sym} 220 470 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 180 500 0 0 {name=l54 lab=SNKH}
C {lab_pin.sym} 220 530 0 0 {name=l55 lab=YC}
C {lab_pin.sym} 220 500 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=M15 l=2.2u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
comment="about 6 IB load, two fingers around one Y drain"}
C {lab_pin.sym} 420 470 0 0 {name=l57 lab=VIN}
C {lab_pin.sym} 380 500 0 0 {name=l58 lab=PBIAS}
C {lab_pin.sym} 420 530 0 0 {name=l59 lab=Y}
C {lab_pin.sym} 420 500 0 0 {name=l60 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M16 l=2u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="pulls Y low while the bias is off, 2 um long to keep the Y track short"}
C {lab_pin.sym} 620 470 0 0 {name=l61 lab=Y}
C {lab_pin.sym} 580 500 0 0 {name=l62 lab=VREF}
C {lab_pin.sym} 620 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l64 lab=VSS}
T {DECISION} -20 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M17 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="turns on about 0.7 V below VIN, so release needs little swing of Y"}
C {lab_pin.sym} 20 720 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} -20 750 0 0 {name=l66 lab=Y}
C {lab_pin.sym} 20 780 0 0 {name=l67 lab=Z}
C {lab_pin.sym} 20 750 0 0 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 750 0 0 {name=M18 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum gate on Y"}
C {lab_pin.sym} 220 720 0 0 {name=l69 lab=Z}
C {lab_pin.sym} 180 750 0 0 {name=l70 lab=Y}
C {lab_pin.sym} 220 780 0 0 {name=l71 lab=Z1}
C {lab_pin.sym} 220 750 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=M19 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="4 IB, bounds the current while Y crosses, sets the fall of Z"}
C {lab_pin.sym} 420 720 0 0 {name=l73 lab=Z1}
C {lab_pin.sym} 380 750 0 0 {name=l74 lab=SNK}
C {lab_pin.sym} 420 780 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 420 750 0 0 {name=l76 lab=VSS}
T {FIRST INVERTER} -20 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M22 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="strong, switches while Z is near VIN"}
C {lab_pin.sym} 20 970 0 0 {name=l77 lab=VIN}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=Z}
C {lab_pin.sym} 20 1030 0 0 {name=l79 lab=W1}
C {lab_pin.sym} 20 1000 0 0 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=M23 l=0.6u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 220 970 0 0 {name=l81 lab=W1}
C {lab_pin.sym} 180 1000 0 0 {name=l82 lab=Z}
C {lab_pin.sym} 220 1030 0 0 {name=l83 lab=W1N}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M24 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="32 IB, bounds the crowbar while Z falls"}
C {lab_pin.sym} 420 970 0 0 {name=l85 lab=W1N}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=SNK}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=VSS}
T {OUTPUT} -20 1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=M25 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="taper"}
C {lab_pin.sym} 20 1220 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} -20 1250 0 0 {name=l90 lab=W1}
C {lab_pin.sym} 20 1280 0 0 {name=l91 lab=W2}
C {lab_pin.sym} 20 1250 0 0 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1250 0 0 {name=M26 l=1u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, W1 ends its fall on a bounded sink"}
C {lab_pin.sym} 220 1220 0 0 {name=l93 lab=W2}
C {lab_pin.sym} 180 1250 0 0 {name=l94 lab=W1}
C {lab_pin.sym} 220 1280 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 220 1250 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1250 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="latch input plus wire in about 1 ns"}
C {lab_pin.sym} 420 1220 0 0 {name=l97 lab=VIN}
C {lab_pin.sym} 380 1250 0 0 {name=l98 lab=W2}
C {lab_pin.sym} 420 1280 0 0 {name=l99 lab=COMP}
C {lab_pin.sym} 420 1250 0 0 {name=l100 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1250 0 0 {name=M28 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="latch input plus wire in about 1 ns"}
C {lab_pin.sym} 620 1220 0 0 {name=l101 lab=COMP}
C {lab_pin.sym} 580 1250 0 0 {name=l102 lab=W2}
C {lab_pin.sym} 620 1280 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 1250 0 0 {name=l104 lab=VSS}
T {SINK REFERENCE} -20 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=M29 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="IB/4, apart from CLM so that the sinks cannot kick the clamps"}
C {lab_pin.sym} 20 1470 0 0 {name=l105 lab=VIN}
C {lab_pin.sym} -20 1500 0 0 {name=l106 lab=PBIAS}
C {lab_pin.sym} 20 1530 0 0 {name=l107 lab=SNKH}
C {lab_pin.sym} 20 1500 0 0 {name=l108 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=M30 l=4u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="cascode gate for M14, one VGS above SNK"}
C {lab_pin.sym} 220 1470 0 0 {name=l109 lab=SNKH}
C {lab_pin.sym} 180 1500 0 0 {name=l110 lab=SNKH}
C {lab_pin.sym} 220 1530 0 0 {name=l111 lab=SNK}
C {lab_pin.sym} 220 1500 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=M31 l=4u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="4 IB per square, as CLM"}
C {lab_pin.sym} 420 1470 0 0 {name=l113 lab=SNK}
C {lab_pin.sym} 380 1500 0 0 {name=l114 lab=SNK}
C {lab_pin.sym} 420 1530 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l116 lab=VSS}
