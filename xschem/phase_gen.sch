v {xschem version=3.4.5 file_version=1.2 generator="tools/phase_gen_sch.py, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=COMP}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=PBIAS}
C {opin.sym} -300 -250 0 0 {name=p6 lab=G1B}
C {opin.sym} -300 -220 0 0 {name=p7 lab=G2}
C {opin.sym} -300 -190 0 0 {name=p8 lab=G3}
C {opin.sym} -300 -160 0 0 {name=p9 lab=G4}
T {REQUEST LATCH} -40 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum, CLKB is most of the idle charge"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=M2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum, CLKB is most of the idle charge"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="buffers CLK, whose 1 kohm source must see one gate only"}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=CLKI}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M4 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="buffers CLK, whose 1 kohm source must see one gate only"}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=CLKI}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 660 -30 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=COMP}
C {lab_pin.sym} 660 30 0 0 {name=l19 lab=MB_P1}
C {lab_pin.sym} 660 0 0 0 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=MB_P1}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=CLKI}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=MB}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M7 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 980 -30 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 940 0 0 0 {name=l26 lab=CLKB}
C {lab_pin.sym} 980 30 0 0 {name=l27 lab=MB_N1}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M8 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1140 -30 0 0 {name=l29 lab=MB_N1}
C {lab_pin.sym} 1100 0 0 0 {name=l30 lab=COMP}
C {lab_pin.sym} 1140 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1140 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=VIN}
C {lab_pin.sym} 1260 0 0 0 {name=l34 lab=M}
C {lab_pin.sym} 1300 30 0 0 {name=l35 lab=MB_P2}
C {lab_pin.sym} 1300 0 0 0 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M10 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1460 -30 0 0 {name=l37 lab=MB_P2}
C {lab_pin.sym} 1420 0 0 0 {name=l38 lab=CLKB}
C {lab_pin.sym} 1460 30 0 0 {name=l39 lab=MB}
C {lab_pin.sym} 1460 0 0 0 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M11 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 lab=MB}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=CLKI}
C {lab_pin.sym} 1620 30 0 0 {name=l43 lab=MB_N2}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=M12 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1780 -30 0 0 {name=l45 lab=MB_N2}
C {lab_pin.sym} 1740 0 0 0 {name=l46 lab=M}
C {lab_pin.sym} 1780 30 0 0 {name=l47 lab=MB_N3}
C {lab_pin.sym} 1780 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M13 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, the keeper fights the clearing PMOS while DONEB falls slowly"}
C {lab_pin.sym} 1940 -30 0 0 {name=l49 lab=MB_N3}
C {lab_pin.sym} 1900 0 0 0 {name=l50 lab=DONEB}
C {lab_pin.sym} 1940 30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="timer clears the request"}
C {lab_pin.sym} 2100 -30 0 0 {name=l53 lab=VIN}
C {lab_pin.sym} 2060 0 0 0 {name=l54 lab=DONEB}
C {lab_pin.sym} 2100 30 0 0 {name=l55 lab=MB}
C {lab_pin.sym} 2100 0 0 0 {name=l56 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=M15 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 2260 -30 0 0 {name=l57 lab=VIN}
C {lab_pin.sym} 2220 0 0 0 {name=l58 lab=MB}
C {lab_pin.sym} 2260 30 0 0 {name=l59 lab=M}
C {lab_pin.sym} 2260 0 0 0 {name=l60 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M16 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 2420 -30 0 0 {name=l61 lab=M}
C {lab_pin.sym} 2380 0 0 0 {name=l62 lab=MB}
C {lab_pin.sym} 2420 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2560 0 0 0 {name=C1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X
comment="6 fF, powers up with no request"}
C {lab_pin.sym} 2560 -30 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} 2560 30 0 0 {name=l66 lab=MB}
T {PHASE 1 REQUEST} -40 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 20 170 0 0 {name=l67 lab=VIN}
C {lab_pin.sym} -20 200 0 0 {name=l68 lab=M}
C {lab_pin.sym} 20 230 0 0 {name=l69 lab=P1B}
C {lab_pin.sym} 20 200 0 0 {name=l70 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 180 170 0 0 {name=l71 lab=VIN}
C {lab_pin.sym} 140 200 0 0 {name=l72 lab=CLKI}
C {lab_pin.sym} 180 230 0 0 {name=l73 lab=P1B}
C {lab_pin.sym} 180 200 0 0 {name=l74 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=M19 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 340 170 0 0 {name=l75 lab=P1B}
C {lab_pin.sym} 300 200 0 0 {name=l76 lab=M}
C {lab_pin.sym} 340 230 0 0 {name=l77 lab=P1B_N}
C {lab_pin.sym} 340 200 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=M20 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 500 170 0 0 {name=l79 lab=P1B_N}
C {lab_pin.sym} 460 200 0 0 {name=l80 lab=CLKI}
C {lab_pin.sym} 500 230 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 660 170 0 0 {name=l83 lab=VIN}
C {lab_pin.sym} 620 200 0 0 {name=l84 lab=P1B}
C {lab_pin.sym} 660 230 0 0 {name=l85 lab=P1}
C {lab_pin.sym} 660 200 0 0 {name=l86 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M22 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 820 170 0 0 {name=l87 lab=P1}
C {lab_pin.sym} 780 200 0 0 {name=l88 lab=P1B}
C {lab_pin.sym} 820 230 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l90 lab=VSS}
T {PHASE 1 TIMER} -40 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum, TC has the whole rest time to recharge"}
C {lab_pin.sym} 20 370 0 0 {name=l91 lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l92 lab=P1}
C {lab_pin.sym} 20 430 0 0 {name=l93 lab=TC}
C {lab_pin.sym} 20 400 0 0 {name=l94 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 160 400 0 0 {name=C2 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X
comment="13 fF plus about 4 fF of gates and junctions, sets about 120 ns, centred in 80 to 150 ns over the corners of the real bias"}
C {lab_pin.sym} 160 370 0 0 {name=l95 lab=TC}
C {lab_pin.sym} 160 430 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 400 0 0 {name=M24 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="4 IB, drawn only in phase 1"}
C {lab_pin.sym} 340 370 0 0 {name=l97 lab=VIN}
C {lab_pin.sym} 300 400 0 0 {name=l98 lab=PBIAS}
C {lab_pin.sym} 340 430 0 0 {name=l99 lab=NB_P}
C {lab_pin.sym} 340 400 0 0 {name=l100 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 400 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 500 370 0 0 {name=l101 lab=NB_P}
C {lab_pin.sym} 460 400 0 0 {name=l102 lab=P1B}
C {lab_pin.sym} 500 430 0 0 {name=l103 lab=NB}
C {lab_pin.sym} 500 400 0 0 {name=l104 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 0 {name=M26 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, matches the ramp sink"}
C {lab_pin.sym} 660 370 0 0 {name=l105 lab=NB}
C {lab_pin.sym} 620 400 0 0 {name=l106 lab=NB}
C {lab_pin.sym} 660 430 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 660 400 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M27 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 820 370 0 0 {name=l109 lab=NB}
C {lab_pin.sym} 780 400 0 0 {name=l110 lab=P1B}
C {lab_pin.sym} 820 430 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=M28 l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="twice the diode, 8 IB of ramp current"}
C {lab_pin.sym} 980 370 0 0 {name=l113 lab=TC}
C {lab_pin.sym} 940 400 0 0 {name=l114 lab=NB}
C {lab_pin.sym} 980 430 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 400 0 0 {name=M29 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum, trips near Vtn plus Vtp"}
C {lab_pin.sym} 1140 370 0 0 {name=l117 lab=X}
C {lab_pin.sym} 1100 400 0 0 {name=l118 lab=TC}
C {lab_pin.sym} 1140 430 0 0 {name=l119 lab=TS}
C {lab_pin.sym} 1140 400 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 400 0 0 {name=M30 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="one Vtp under the trip, so the ramp height follows the corner like IB"}
C {lab_pin.sym} 1300 370 0 0 {name=l121 lab=TS}
C {lab_pin.sym} 1260 400 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1300 430 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1300 400 0 0 {name=l124 lab=TS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 400 0 0 {name=M31 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="4 IB, starves the gate on the slow ramp"}
C {lab_pin.sym} 1460 370 0 0 {name=l125 lab=VIN}
C {lab_pin.sym} 1420 400 0 0 {name=l126 lab=PBIAS}
C {lab_pin.sym} 1460 430 0 0 {name=l127 lab=X_P}
C {lab_pin.sym} 1460 400 0 0 {name=l128 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=M32 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1620 370 0 0 {name=l129 lab=X_P}
C {lab_pin.sym} 1580 400 0 0 {name=l130 lab=P1B}
C {lab_pin.sym} 1620 430 0 0 {name=l131 lab=X}
C {lab_pin.sym} 1620 400 0 0 {name=l132 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=M33 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1780 370 0 0 {name=l133 lab=X}
C {lab_pin.sym} 1740 400 0 0 {name=l134 lab=P1B}
C {lab_pin.sym} 1780 430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 400 0 0 {name=M34 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, stays off at the low level of X (one Vtp)"}
C {lab_pin.sym} 1940 370 0 0 {name=l137 lab=DONEB}
C {lab_pin.sym} 1900 400 0 0 {name=l138 lab=X}
C {lab_pin.sym} 1940 430 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1940 400 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 400 0 0 {name=M35 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="2 IB, holds DONEB against leakage"}
C {lab_pin.sym} 2100 370 0 0 {name=l141 lab=VIN}
C {lab_pin.sym} 2060 400 0 0 {name=l142 lab=PBIAS}
C {lab_pin.sym} 2100 430 0 0 {name=l143 lab=DONEB_P}
C {lab_pin.sym} 2100 400 0 0 {name=l144 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 400 0 0 {name=M36 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 2260 370 0 0 {name=l145 lab=DONEB_P}
C {lab_pin.sym} 2220 400 0 0 {name=l146 lab=P1B}
C {lab_pin.sym} 2260 430 0 0 {name=l147 lab=DONEB}
C {lab_pin.sym} 2260 400 0 0 {name=l148 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=M37 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 2420 370 0 0 {name=l149 lab=VIN}
C {lab_pin.sym} 2380 400 0 0 {name=l150 lab=P1}
C {lab_pin.sym} 2420 430 0 0 {name=l151 lab=DONEB}
C {lab_pin.sym} 2420 400 0 0 {name=l152 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 2560 400 0 0 {name=C3 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X
comment="6 fF, keeps the edge of DONEB smooth"}
C {lab_pin.sym} 2560 370 0 0 {name=l153 lab=DONEB}
C {lab_pin.sym} 2560 430 0 0 {name=l154 lab=VSS}
T {NON-OVERLAP, PHASE 2 GATES} -40 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M38 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="strong, high threshold"}
C {lab_pin.sym} 20 570 0 0 {name=l155 lab=VIN}
C {lab_pin.sym} -20 600 0 0 {name=l156 lab=G1B}
C {lab_pin.sym} 20 630 0 0 {name=l157 lab=G1}
C {lab_pin.sym} 20 600 0 0 {name=l158 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 600 0 0 {name=M39 l=1.0u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="weak, high threshold, so S1 is off before S4 closes"}
C {lab_pin.sym} 180 570 0 0 {name=l159 lab=G1}
C {lab_pin.sym} 140 600 0 0 {name=l160 lab=G1B}
C {lab_pin.sym} 180 630 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 600 0 0 {name=M40 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="long, sets the dead time"}
C {lab_pin.sym} 340 570 0 0 {name=l163 lab=VIN}
C {lab_pin.sym} 300 600 0 0 {name=l164 lab=G1}
C {lab_pin.sym} 340 630 0 0 {name=l165 lab=Y4_P1}
C {lab_pin.sym} 340 600 0 0 {name=l166 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 600 0 0 {name=M41 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="long, sets the dead time"}
C {lab_pin.sym} 500 570 0 0 {name=l167 lab=Y4_P1}
C {lab_pin.sym} 460 600 0 0 {name=l168 lab=G2}
C {lab_pin.sym} 500 630 0 0 {name=l169 lab=Y4_P2}
C {lab_pin.sym} 500 600 0 0 {name=l170 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=M42 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="long, sets the dead time"}
C {lab_pin.sym} 660 570 0 0 {name=l171 lab=Y4_P2}
C {lab_pin.sym} 620 600 0 0 {name=l172 lab=P1}
C {lab_pin.sym} 660 630 0 0 {name=l173 lab=Y4}
C {lab_pin.sym} 660 600 0 0 {name=l174 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M43 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 820 570 0 0 {name=l175 lab=Y4}
C {lab_pin.sym} 780 600 0 0 {name=l176 lab=P1}
C {lab_pin.sym} 820 630 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=M44 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 980 570 0 0 {name=l179 lab=Y4}
C {lab_pin.sym} 940 600 0 0 {name=l180 lab=G2}
C {lab_pin.sym} 980 630 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 600 0 0 {name=M45 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1140 570 0 0 {name=l183 lab=Y4}
C {lab_pin.sym} 1100 600 0 0 {name=l184 lab=G1}
C {lab_pin.sym} 1140 630 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1140 600 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 600 0 0 {name=M46 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="turns S4 off fast"}
C {lab_pin.sym} 1300 570 0 0 {name=l187 lab=VIN}
C {lab_pin.sym} 1260 600 0 0 {name=l188 lab=Y4}
C {lab_pin.sym} 1300 630 0 0 {name=l189 lab=Y4B}
C {lab_pin.sym} 1300 600 0 0 {name=l190 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=M47 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, limits crowbar on the slow NOR edge"}
C {lab_pin.sym} 1460 570 0 0 {name=l191 lab=Y4B}
C {lab_pin.sym} 1420 600 0 0 {name=l192 lab=Y4}
C {lab_pin.sym} 1460 630 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 1460 600 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=M48 l=0.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="S4 gate 30 fF plus route in about 1 ns"}
C {lab_pin.sym} 1620 570 0 0 {name=l195 lab=VIN}
C {lab_pin.sym} 1580 600 0 0 {name=l196 lab=Y4B}
C {lab_pin.sym} 1620 630 0 0 {name=l197 lab=G4}
C {lab_pin.sym} 1620 600 0 0 {name=l198 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 600 0 0 {name=M49 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="small, S4 turn-off is sensed and limits crowbar"}
C {lab_pin.sym} 1780 570 0 0 {name=l199 lab=G4}
C {lab_pin.sym} 1740 600 0 0 {name=l200 lab=Y4B}
C {lab_pin.sym} 1780 630 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 600 0 0 {name=M50 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1940 570 0 0 {name=l203 lab=VIN}
C {lab_pin.sym} 1900 600 0 0 {name=l204 lab=Y4}
C {lab_pin.sym} 1940 630 0 0 {name=l205 lab=A3}
C {lab_pin.sym} 1940 600 0 0 {name=l206 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 600 0 0 {name=M51 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 2100 570 0 0 {name=l207 lab=VIN}
C {lab_pin.sym} 2060 600 0 0 {name=l208 lab=G4}
C {lab_pin.sym} 2100 630 0 0 {name=l209 lab=A3}
C {lab_pin.sym} 2100 600 0 0 {name=l210 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 600 0 0 {name=M52 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, S4 ahead of S3 by about 1 ns"}
C {lab_pin.sym} 2260 570 0 0 {name=l211 lab=A3}
C {lab_pin.sym} 2220 600 0 0 {name=l212 lab=Y4}
C {lab_pin.sym} 2260 630 0 0 {name=l213 lab=A3_N}
C {lab_pin.sym} 2260 600 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=M53 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, S4 ahead of S3 by about 1 ns"}
C {lab_pin.sym} 2420 570 0 0 {name=l215 lab=A3_N}
C {lab_pin.sym} 2380 600 0 0 {name=l216 lab=G4}
C {lab_pin.sym} 2420 630 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 600 0 0 {name=M54 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="S3 gate 15 fF plus route"}
C {lab_pin.sym} 2580 570 0 0 {name=l219 lab=VIN}
C {lab_pin.sym} 2540 600 0 0 {name=l220 lab=A3}
C {lab_pin.sym} 2580 630 0 0 {name=l221 lab=G3}
C {lab_pin.sym} 2580 600 0 0 {name=l222 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 600 0 0 {name=M55 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="S3 gate 15 fF plus route"}
C {lab_pin.sym} 2740 570 0 0 {name=l223 lab=G3}
C {lab_pin.sym} 2700 600 0 0 {name=l224 lab=A3}
C {lab_pin.sym} 2740 630 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 2740 600 0 0 {name=l226 lab=VSS}
T {NON-OVERLAP, PHASE 1 GATES} -40 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M56 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="long, sets the dead time"}
C {lab_pin.sym} 20 770 0 0 {name=l227 lab=VIN}
C {lab_pin.sym} -20 800 0 0 {name=l228 lab=G4}
C {lab_pin.sym} 20 830 0 0 {name=l229 lab=Y2_P1}
C {lab_pin.sym} 20 800 0 0 {name=l230 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 800 0 0 {name=M57 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="long, sets the dead time"}
C {lab_pin.sym} 180 770 0 0 {name=l231 lab=Y2_P1}
C {lab_pin.sym} 140 800 0 0 {name=l232 lab=G3}
C {lab_pin.sym} 180 830 0 0 {name=l233 lab=Y2_P2}
C {lab_pin.sym} 180 800 0 0 {name=l234 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 800 0 0 {name=M58 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="long, sets the dead time"}
C {lab_pin.sym} 340 770 0 0 {name=l235 lab=Y2_P2}
C {lab_pin.sym} 300 800 0 0 {name=l236 lab=P1B}
C {lab_pin.sym} 340 830 0 0 {name=l237 lab=Y2}
C {lab_pin.sym} 340 800 0 0 {name=l238 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=M59 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 500 770 0 0 {name=l239 lab=Y2}
C {lab_pin.sym} 460 800 0 0 {name=l240 lab=P1B}
C {lab_pin.sym} 500 830 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=M60 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 660 770 0 0 {name=l243 lab=Y2}
C {lab_pin.sym} 620 800 0 0 {name=l244 lab=G3}
C {lab_pin.sym} 660 830 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 660 800 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=M61 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 820 770 0 0 {name=l247 lab=Y2}
C {lab_pin.sym} 780 800 0 0 {name=l248 lab=G4}
C {lab_pin.sym} 820 830 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 800 0 0 {name=M62 l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="turns S2 off fast"}
C {lab_pin.sym} 980 770 0 0 {name=l251 lab=VIN}
C {lab_pin.sym} 940 800 0 0 {name=l252 lab=Y2}
C {lab_pin.sym} 980 830 0 0 {name=l253 lab=Y2B}
C {lab_pin.sym} 980 800 0 0 {name=l254 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 800 0 0 {name=M63 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, limits crowbar on the slow NOR edge"}
C {lab_pin.sym} 1140 770 0 0 {name=l255 lab=Y2B}
C {lab_pin.sym} 1100 800 0 0 {name=l256 lab=Y2}
C {lab_pin.sym} 1140 830 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 1140 800 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 800 0 0 {name=M64 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="S2 gate 20 fF plus route in about 1 ns"}
C {lab_pin.sym} 1300 770 0 0 {name=l259 lab=VIN}
C {lab_pin.sym} 1260 800 0 0 {name=l260 lab=Y2B}
C {lab_pin.sym} 1300 830 0 0 {name=l261 lab=G2}
C {lab_pin.sym} 1300 800 0 0 {name=l262 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 800 0 0 {name=M65 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="small, S2 turn-off is sensed and limits crowbar"}
C {lab_pin.sym} 1460 770 0 0 {name=l263 lab=G2}
C {lab_pin.sym} 1420 800 0 0 {name=l264 lab=Y2B}
C {lab_pin.sym} 1460 830 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 1460 800 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=M66 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1620 770 0 0 {name=l267 lab=VIN}
C {lab_pin.sym} 1580 800 0 0 {name=l268 lab=Y2}
C {lab_pin.sym} 1620 830 0 0 {name=l269 lab=A1}
C {lab_pin.sym} 1620 800 0 0 {name=l270 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 800 0 0 {name=M67 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 1780 770 0 0 {name=l271 lab=VIN}
C {lab_pin.sym} 1740 800 0 0 {name=l272 lab=G2}
C {lab_pin.sym} 1780 830 0 0 {name=l273 lab=A1}
C {lab_pin.sym} 1780 800 0 0 {name=l274 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 800 0 0 {name=M68 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, S2 ahead of S1 by about 1 ns"}
C {lab_pin.sym} 1940 770 0 0 {name=l275 lab=A1}
C {lab_pin.sym} 1900 800 0 0 {name=l276 lab=Y2}
C {lab_pin.sym} 1940 830 0 0 {name=l277 lab=A1_N}
C {lab_pin.sym} 1940 800 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 800 0 0 {name=M69 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="long, S2 ahead of S1 by about 1 ns"}
C {lab_pin.sym} 2100 770 0 0 {name=l279 lab=A1_N}
C {lab_pin.sym} 2060 800 0 0 {name=l280 lab=G2}
C {lab_pin.sym} 2100 830 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 2100 800 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 800 0 0 {name=M70 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="fan-out of about four"}
C {lab_pin.sym} 2260 770 0 0 {name=l283 lab=VIN}
C {lab_pin.sym} 2220 800 0 0 {name=l284 lab=A1}
C {lab_pin.sym} 2260 830 0 0 {name=l285 lab=A1B}
C {lab_pin.sym} 2260 800 0 0 {name=l286 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=M71 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum"}
C {lab_pin.sym} 2420 770 0 0 {name=l287 lab=A1B}
C {lab_pin.sym} 2380 800 0 0 {name=l288 lab=A1}
C {lab_pin.sym} 2420 830 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 2420 800 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 800 0 0 {name=M72 l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="S1 gate 30 fF plus route in about 1 ns"}
C {lab_pin.sym} 2580 770 0 0 {name=l291 lab=VIN}
C {lab_pin.sym} 2540 800 0 0 {name=l292 lab=A1B}
C {lab_pin.sym} 2580 830 0 0 {name=l293 lab=G1B}
C {lab_pin.sym} 2580 800 0 0 {name=l294 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 800 0 0 {name=M73 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="S1 gate 30 fF plus route in about 1 ns"}
C {lab_pin.sym} 2740 770 0 0 {name=l295 lab=G1B}
C {lab_pin.sym} 2700 800 0 0 {name=l296 lab=A1B}
C {lab_pin.sym} 2740 830 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 2740 800 0 0 {name=l298 lab=VSS}
T {WIRE ESTIMATES} -40 890 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X
comment="latch clock"}
C {lab_pin.sym} 0 970 0 0 {name=l299 lab=CLKB}
C {lab_pin.sym} 0 1030 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X
comment="latch clock"}
C {lab_pin.sym} 160 970 0 0 {name=l301 lab=CLKI}
C {lab_pin.sym} 160 1030 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1000 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X
comment="timer and both sides"}
C {lab_pin.sym} 320 970 0 0 {name=l303 lab=P1}
C {lab_pin.sym} 320 1030 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1000 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X
comment="timer and both sides"}
C {lab_pin.sym} 480 970 0 0 {name=l305 lab=P1B}
C {lab_pin.sym} 480 1030 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1000 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X
comment="short"}
C {lab_pin.sym} 640 970 0 0 {name=l307 lab=TC}
C {lab_pin.sym} 640 1030 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X
comment="back to the latch"}
C {lab_pin.sym} 800 970 0 0 {name=l309 lab=DONEB}
C {lab_pin.sym} 800 1030 0 0 {name=l310 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1000 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X
comment="timer sense node"}
C {lab_pin.sym} 960 970 0 0 {name=l311 lab=X}
C {lab_pin.sym} 960 1030 0 0 {name=l312 lab=VSS}
