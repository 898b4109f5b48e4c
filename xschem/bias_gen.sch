v {xschem version=3.4.5 file_version=1.2 generator="tools/bias_gen_sch.py, do not edit"}
G {}
K {}
V {}
S {}
E {}
T {MASTER} 0 -300 0 0 0.3 0.3 {}
T {START-UP} 900 -300 0 0 0.3 0.3 {}
T {PBIAS LEG} 0 300 0 0 0.3 0.3 {}
T {NCAS LEG} 400 300 0 0 0.3 0.3 {}
T {PRECHARGE TIMER} 1000 150 0 0 0.3 0.3 {}
T {PBIAS REPLICA} 1900 200 0 0 0.3 0.3 {}
T {Each replica is a 4 x copy of its leg. It holds the rail at its level until the timer ends, then is cut at both ends.} 1900 100 0 0 0.3 0.3 {}
T {NCAS REPLICA} 2400 200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -340 0 0 {name=p3 lab=PBIAS}
C {opin.sym} -400 -310 0 0 {name=p4 lab=NCAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="copy of M2"}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PREF}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="PMOS reference of the NCAS leg"}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=PREF}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=PREF}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="weak inversion"}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M4 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
comment="K = 8 against M3"}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=PREF}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=RSRC}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=R1 w=0.5u l=230u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="I R near VT ln 8, about 22 nA a branch"}
C {lab_pin.sym} 400 70 0 0 {name=l17 lab=RSRC}
C {lab_pin.sym} 400 130 0 0 {name=l18 lab=RM1}
C {sg13g2_pr/rhigh.sym} 480 100 0 0 {name=R2 w=0.5u l=230u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 480 70 0 0 {name=l19 lab=RM1}
C {lab_pin.sym} 480 130 0 0 {name=l20 lab=RM2}
C {sg13g2_pr/rhigh.sym} 560 100 0 0 {name=R3 w=0.5u l=230u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 560 70 0 0 {name=l21 lab=RM2}
C {lab_pin.sym} 560 130 0 0 {name=l22 lab=RM3}
C {sg13g2_pr/rhigh.sym} 640 100 0 0 {name=R4 w=0.5u l=230u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 640 70 0 0 {name=l23 lab=RM3}
C {lab_pin.sym} 640 130 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="pulls PREF low while the master is off"}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=PREF}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=STARTUP}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="clears STARTUP once the master runs"}
C {lab_pin.sym} 1120 -130 0 0 {name=l29 lab=STARTUP}
C {lab_pin.sym} 1080 -100 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 1120 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 -250 0 0 {name=C3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X
comment="lifts STARTUP with a fast VIN ramp"}
C {lab_pin.sym} 1100 -280 0 0 {name=l33 lab=STARTUP}
C {lab_pin.sym} 1100 -220 0 0 {name=l34 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -250 0 0 {name=M32 l=100u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="with M33, sets the keeper source near 0.9 V at tt"}
C {lab_pin.sym} 1320 -280 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 1280 -250 0 0 {name=l36 lab=VIN}
C {lab_pin.sym} 1320 -220 0 0 {name=l37 lab=KEEP_DROP}
C {lab_pin.sym} 1320 -250 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=M33 l=100u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, so the drop is large at a few nA"}
C {lab_pin.sym} 1320 -130 0 0 {name=l39 lab=KEEP_DROP}
C {lab_pin.sym} 1280 -100 0 0 {name=l40 lab=KEEP_DROP}
C {lab_pin.sym} 1320 -70 0 0 {name=l41 lab=KEEP_SRC}
C {lab_pin.sym} 1320 -100 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=M34 l=250u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="keeper, 1.3 nA at tt and 0.2 to 3.8 nA over the corners, far below M6; one device, as series ones leave floating nodes"}
C {lab_pin.sym} 1520 -130 0 0 {name=l43 lab=KEEP_SRC}
C {lab_pin.sym} 1480 -100 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1520 -70 0 0 {name=l45 lab=STARTUP}
C {lab_pin.sym} 1520 -100 0 0 {name=l46 lab=KEEP_SRC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="mirror master of every PBIAS consumer, IB"}
C {lab_pin.sym} 20 370 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=PBIAS}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=PBIAS}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M7 l=4u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="5/4 of M3, so 25 nA"}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=PBIAS}
C {lab_pin.sym} -20 500 0 0 {name=l52 lab=NBIAS}
C {lab_pin.sym} 20 530 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 450 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X
comment="1.0 pF"}
C {lab_pin.sym} 200 420 0 0 {name=l55 lab=PBIAS}
C {lab_pin.sym} 200 480 0 0 {name=l56 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M9 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="5/4 of M2, so 25 nA"}
C {lab_pin.sym} 420 370 0 0 {name=l57 lab=VIN}
C {lab_pin.sym} 380 400 0 0 {name=l58 lab=PREF}
C {lab_pin.sym} 420 430 0 0 {name=l59 lab=NCAS}
C {lab_pin.sym} 420 400 0 0 {name=l60 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="density of the consumer cascodes"}
C {lab_pin.sym} 420 470 0 0 {name=l61 lab=NCAS}
C {lab_pin.sym} 380 500 0 0 {name=l62 lab=NCAS}
C {lab_pin.sym} 420 530 0 0 {name=l63 lab=FLOOR}
C {lab_pin.sym} 420 500 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 450 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X
comment="1.0 pF"}
C {lab_pin.sym} 600 420 0 0 {name=l65 lab=NCAS}
C {lab_pin.sym} 600 480 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 650 0 0 {name=R5 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="IB R sets the 150 mV floor"}
C {lab_pin.sym} 400 620 0 0 {name=l67 lab=FLOOR}
C {lab_pin.sym} 400 680 0 0 {name=l68 lab=RF1}
C {sg13g2_pr/rhigh.sym} 480 650 0 0 {name=R6 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 480 620 0 0 {name=l69 lab=RF1}
C {lab_pin.sym} 480 680 0 0 {name=l70 lab=RF2}
C {sg13g2_pr/rhigh.sym} 560 650 0 0 {name=R7 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 560 620 0 0 {name=l71 lab=RF2}
C {lab_pin.sym} 560 680 0 0 {name=l72 lab=RF3}
C {sg13g2_pr/rhigh.sym} 640 650 0 0 {name=R8 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 640 620 0 0 {name=l73 lab=RF3}
C {lab_pin.sym} 640 680 0 0 {name=l74 lab=RF4}
C {sg13g2_pr/rhigh.sym} 720 650 0 0 {name=R9 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 720 620 0 0 {name=l75 lab=RF4}
C {lab_pin.sym} 720 680 0 0 {name=l76 lab=RF5}
C {sg13g2_pr/rhigh.sym} 800 650 0 0 {name=R10 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 800 620 0 0 {name=l77 lab=RF5}
C {lab_pin.sym} 800 680 0 0 {name=l78 lab=RF6}
C {sg13g2_pr/rhigh.sym} 880 650 0 0 {name=R11 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 880 620 0 0 {name=l79 lab=RF6}
C {lab_pin.sym} 880 680 0 0 {name=l80 lab=RF7}
C {sg13g2_pr/rhigh.sym} 960 650 0 0 {name=R12 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 960 620 0 0 {name=l81 lab=RF7}
C {lab_pin.sym} 960 680 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="runs the timer once PBIAS is near its level, then sits in triode"}
C {lab_pin.sym} 1220 370 0 0 {name=l83 lab=VIN}
C {lab_pin.sym} 1180 400 0 0 {name=l84 lab=PBIAS}
C {lab_pin.sym} 1220 430 0 0 {name=l85 lab=TIMER}
C {lab_pin.sym} 1220 400 0 0 {name=l86 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1200 550 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X
comment="100 fF"}
C {lab_pin.sym} 1200 520 0 0 {name=l87 lab=TIMER}
C {lab_pin.sym} 1200 580 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 550 0 0 {name=C6 model=cap_cmim w=7u l=7u m=1 spiceprefix=X
comment="74 fF, 20 nA into M30 on a 10 us ramp"}
C {lab_pin.sym} 1000 520 0 0 {name=l89 lab=RAMP}
C {lab_pin.sym} 1000 580 0 0 {name=l90 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="clamps RAMP near one VGS"}
C {lab_pin.sym} 1020 670 0 0 {name=l91 lab=RAMP}
C {lab_pin.sym} 980 700 0 0 {name=l92 lab=RAMP}
C {lab_pin.sym} 1020 730 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1020 700 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=M31 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="10 x M30, holds the timer at zero while VIN rises fast"}
C {lab_pin.sym} 1220 670 0 0 {name=l95 lab=TIMER}
C {lab_pin.sym} 1180 700 0 0 {name=l96 lab=RAMP}
C {lab_pin.sym} 1220 730 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1220 700 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="loses to M13 once TIMER is a threshold below VIN"}
C {lab_pin.sym} 1420 370 0 0 {name=l99 lab=VIN}
C {lab_pin.sym} 1380 400 0 0 {name=l100 lab=TIMER}
C {lab_pin.sym} 1420 430 0 0 {name=l101 lab=PRECHARGE}
C {lab_pin.sym} 1420 400 0 0 {name=l102 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 550 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="a few IB"}
C {lab_pin.sym} 1420 520 0 0 {name=l103 lab=PRECHARGE}
C {lab_pin.sym} 1380 550 0 0 {name=l104 lab=NBIAS}
C {lab_pin.sym} 1420 580 0 0 {name=l105 lab=TRIGGER}
C {lab_pin.sym} 1420 550 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 650 0 0 {name=M25 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="keeps M13 out during the start-up kick"}
C {lab_pin.sym} 1420 620 0 0 {name=l107 lab=TRIGGER}
C {lab_pin.sym} 1380 650 0 0 {name=l108 lab=TIMER}
C {lab_pin.sym} 1420 680 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1420 650 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=M26 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="weak, holds M12 off once the latch has closed"}
C {lab_pin.sym} 1220 220 0 0 {name=l111 lab=VIN}
C {lab_pin.sym} 1180 250 0 0 {name=l112 lab=PRECHARGE}
C {lab_pin.sym} 1220 280 0 0 {name=l113 lab=TIMER}
C {lab_pin.sym} 1220 250 0 0 {name=l114 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=M24 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="latches the end of the precharge"}
C {lab_pin.sym} 1420 670 0 0 {name=l115 lab=PRECHARGE}
C {lab_pin.sym} 1380 700 0 0 {name=l116 lab=PRECHARGE_B}
C {lab_pin.sym} 1420 730 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1420 700 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 700 0 0 {name=C5 model=cap_cmim w=7u l=7u m=1 spiceprefix=X
comment="holds PRECHARGE_B low at power-up, so the latch starts in precharge"}
C {lab_pin.sym} 1600 670 0 0 {name=l119 lab=PRECHARGE_B}
C {lab_pin.sym} 1600 730 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="beats M27 early in the fall of PRECHARGE"}
C {lab_pin.sym} 1620 370 0 0 {name=l121 lab=VIN}
C {lab_pin.sym} 1580 400 0 0 {name=l122 lab=PRECHARGE}
C {lab_pin.sym} 1620 430 0 0 {name=l123 lab=PRECHARGE_B}
C {lab_pin.sym} 1620 400 0 0 {name=l124 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 550 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="switch only, M27 sets the current"}
C {lab_pin.sym} 1620 520 0 0 {name=l125 lab=PRECHARGE_B}
C {lab_pin.sym} 1580 550 0 0 {name=l126 lab=PRECHARGE}
C {lab_pin.sym} 1620 580 0 0 {name=l127 lab=HOLD}
C {lab_pin.sym} 1620 550 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 650 0 0 {name=M27 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="IB / 2, starves the inverter against crowbar"}
C {lab_pin.sym} 1620 620 0 0 {name=l129 lab=HOLD}
C {lab_pin.sym} 1580 650 0 0 {name=l130 lab=NBIAS}
C {lab_pin.sym} 1620 680 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1620 650 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 300 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="cuts the supply too, so the drain of M15 stays put"}
C {lab_pin.sym} 1920 270 0 0 {name=l133 lab=VIN}
C {lab_pin.sym} 1880 300 0 0 {name=l134 lab=PRECHARGE_B}
C {lab_pin.sym} 1920 330 0 0 {name=l135 lab=PBIAS_REPLICA_SRC}
C {lab_pin.sym} 1920 300 0 0 {name=l136 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 400 0 0 {name=M14 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
comment="4 x M8"}
C {lab_pin.sym} 1920 370 0 0 {name=l137 lab=PBIAS_REPLICA_SRC}
C {lab_pin.sym} 1880 400 0 0 {name=l138 lab=PBIAS_REPLICA}
C {lab_pin.sym} 1920 430 0 0 {name=l139 lab=PBIAS_REPLICA}
C {lab_pin.sym} 1920 400 0 0 {name=l140 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 500 0 0 {name=M15 l=4u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
comment="4 x M7"}
C {lab_pin.sym} 1920 470 0 0 {name=l141 lab=PBIAS_REPLICA}
C {lab_pin.sym} 1880 500 0 0 {name=l142 lab=NBIAS}
C {lab_pin.sym} 1920 530 0 0 {name=l143 lab=PBIAS_BOOST_SRC}
C {lab_pin.sym} 1920 500 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 600 0 0 {name=M16 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="cut at the source, so the drain of M15 does not kick NBIAS"}
C {lab_pin.sym} 1920 570 0 0 {name=l145 lab=PBIAS_BOOST_SRC}
C {lab_pin.sym} 1880 600 0 0 {name=l146 lab=PRECHARGE}
C {lab_pin.sym} 1920 630 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1920 600 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=M21 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="small, so its charge moves PBIAS by under 1 mV when it opens"}
C {lab_pin.sym} 2120 470 0 0 {name=l149 lab=PBIAS_REPLICA}
C {lab_pin.sym} 2080 500 0 0 {name=l150 lab=PRECHARGE_B}
C {lab_pin.sym} 2120 530 0 0 {name=l151 lab=PBIAS}
C {lab_pin.sym} 2120 500 0 0 {name=l152 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=M29 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="cuts the source, so the drain of M18 does not kick PREF"}
C {lab_pin.sym} 2420 270 0 0 {name=l153 lab=VIN}
C {lab_pin.sym} 2380 300 0 0 {name=l154 lab=PRECHARGE_B}
C {lab_pin.sym} 2420 330 0 0 {name=l155 lab=NCAS_REPLICA_SRC}
C {lab_pin.sym} 2420 300 0 0 {name=l156 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=M18 l=4u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
comment="4 x M9"}
C {lab_pin.sym} 2420 370 0 0 {name=l157 lab=NCAS_REPLICA_SRC}
C {lab_pin.sym} 2380 400 0 0 {name=l158 lab=PREF}
C {lab_pin.sym} 2420 430 0 0 {name=l159 lab=NCAS_REPLICA}
C {lab_pin.sym} 2420 400 0 0 {name=l160 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=M19 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
comment="4 x M10"}
C {lab_pin.sym} 2420 470 0 0 {name=l161 lab=NCAS_REPLICA}
C {lab_pin.sym} 2380 500 0 0 {name=l162 lab=NCAS_REPLICA}
C {lab_pin.sym} 2420 530 0 0 {name=l163 lab=NCAS_REPLICA_FLOOR}
C {lab_pin.sym} 2420 500 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2400 650 0 0 {name=R13 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="R / 4, two segments of the floor"}
C {lab_pin.sym} 2400 620 0 0 {name=l165 lab=NCAS_REPLICA_FLOOR}
C {lab_pin.sym} 2400 680 0 0 {name=l166 lab=RR1}
C {sg13g2_pr/rhigh.sym} 2480 650 0 0 {name=R14 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="series segment"}
C {lab_pin.sym} 2480 620 0 0 {name=l167 lab=RR1}
C {lab_pin.sym} 2480 680 0 0 {name=l168 lab=NCAS_REPLICA_CUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 650 0 0 {name=M17 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="opens after M20"}
C {lab_pin.sym} 2620 620 0 0 {name=l169 lab=NCAS_REPLICA_CUT}
C {lab_pin.sym} 2580 650 0 0 {name=l170 lab=PRECHARGE}
C {lab_pin.sym} 2620 680 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2620 650 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="small, for little charge on NCAS when it opens"}
C {lab_pin.sym} 2620 470 0 0 {name=l173 lab=NCAS_REPLICA}
C {lab_pin.sym} 2580 500 0 0 {name=l174 lab=PRECHARGE}
C {lab_pin.sym} 2620 530 0 0 {name=l175 lab=NCAS}
C {lab_pin.sym} 2620 500 0 0 {name=l176 lab=VSS}
