v {xschem version=3.4.5 file_version=1.2 generator="tools/divider_sch.py, do not edit"}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=TRIM3}
C {opin.sym} -400 -90 0 0 {name=p8 lab=FB}
T {string, code 0 tap at the top} -20 -200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RT0 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="long unit, keeps the extracted netlist small"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top1}
C {sg13g2_pr/rhigh.sym} 60 0 0 0 {name=RT1 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -30 0 0 {name=l3 lab=top1}
C {lab_pin.sym} 60 30 0 0 {name=l4 lab=top2}
C {sg13g2_pr/rhigh.sym} 120 0 0 0 {name=RT2 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=top2}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=top3}
C {sg13g2_pr/rhigh.sym} 180 0 0 0 {name=RT3 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -30 0 0 {name=l7 lab=top3}
C {lab_pin.sym} 180 30 0 0 {name=l8 lab=top4}
C {sg13g2_pr/rhigh.sym} 240 0 0 0 {name=RT4 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l9 lab=top4}
C {lab_pin.sym} 240 30 0 0 {name=l10 lab=top5}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RT5 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=top5}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=top6}
C {sg13g2_pr/rhigh.sym} 360 0 0 0 {name=RT6 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l13 lab=top6}
C {lab_pin.sym} 360 30 0 0 {name=l14 lab=top7}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=RT7 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=top7}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=top8}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=RT8 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l17 lab=top8}
C {lab_pin.sym} 480 30 0 0 {name=l18 lab=top9}
C {sg13g2_pr/rhigh.sym} 540 0 0 0 {name=RT9 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l19 lab=top9}
C {lab_pin.sym} 540 30 0 0 {name=l20 lab=tap0}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RS0 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="one trim step, 5 mV at VOUT"}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=tap0}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=tap1}
C {sg13g2_pr/rhigh.sym} 60 200 0 0 {name=RS1 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 170 0 0 {name=l23 lab=tap1}
C {lab_pin.sym} 60 230 0 0 {name=l24 lab=tap2}
C {sg13g2_pr/rhigh.sym} 120 200 0 0 {name=RS2 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 170 0 0 {name=l25 lab=tap2}
C {lab_pin.sym} 120 230 0 0 {name=l26 lab=tap3}
C {sg13g2_pr/rhigh.sym} 180 200 0 0 {name=RS3 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 170 0 0 {name=l27 lab=tap3}
C {lab_pin.sym} 180 230 0 0 {name=l28 lab=tap4}
C {sg13g2_pr/rhigh.sym} 240 200 0 0 {name=RS4 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 0 {name=l29 lab=tap4}
C {lab_pin.sym} 240 230 0 0 {name=l30 lab=tap5}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=RS5 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l31 lab=tap5}
C {lab_pin.sym} 300 230 0 0 {name=l32 lab=tap6}
C {sg13g2_pr/rhigh.sym} 360 200 0 0 {name=RS6 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 0 {name=l33 lab=tap6}
C {lab_pin.sym} 360 230 0 0 {name=l34 lab=tap7}
C {sg13g2_pr/rhigh.sym} 420 200 0 0 {name=RS7 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=tap7}
C {lab_pin.sym} 420 230 0 0 {name=l36 lab=tap8}
C {sg13g2_pr/rhigh.sym} 480 200 0 0 {name=RS8 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l37 lab=tap8}
C {lab_pin.sym} 480 230 0 0 {name=l38 lab=tap9}
C {sg13g2_pr/rhigh.sym} 540 200 0 0 {name=RS9 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 170 0 0 {name=l39 lab=tap9}
C {lab_pin.sym} 540 230 0 0 {name=l40 lab=tap10}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=RS10 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l41 lab=tap10}
C {lab_pin.sym} 600 230 0 0 {name=l42 lab=tap11}
C {sg13g2_pr/rhigh.sym} 660 200 0 0 {name=RS11 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 170 0 0 {name=l43 lab=tap11}
C {lab_pin.sym} 660 230 0 0 {name=l44 lab=tap12}
C {sg13g2_pr/rhigh.sym} 720 200 0 0 {name=RS12 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l45 lab=tap12}
C {lab_pin.sym} 720 230 0 0 {name=l46 lab=tap13}
C {sg13g2_pr/rhigh.sym} 780 200 0 0 {name=RS13 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l47 lab=tap13}
C {lab_pin.sym} 780 230 0 0 {name=l48 lab=tap14}
C {sg13g2_pr/rhigh.sym} 840 200 0 0 {name=RS14 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l49 lab=tap14}
C {lab_pin.sym} 840 230 0 0 {name=l50 lab=tap15}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RB0 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
comment="short units set code 8 at 1.10 V"}
C {lab_pin.sym} 0 370 0 0 {name=l51 lab=tap15}
C {lab_pin.sym} 0 430 0 0 {name=l52 lab=bottom1}
C {sg13g2_pr/rhigh.sym} 60 400 0 0 {name=RB1 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 370 0 0 {name=l53 lab=bottom1}
C {lab_pin.sym} 60 430 0 0 {name=l54 lab=bottom2}
C {sg13g2_pr/rhigh.sym} 120 400 0 0 {name=RB2 w=0.5e-6 l=8.3e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 370 0 0 {name=l55 lab=bottom2}
C {lab_pin.sym} 120 430 0 0 {name=l56 lab=bottom3}
C {sg13g2_pr/rhigh.sym} 180 400 0 0 {name=RU0 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 370 0 0 {name=l57 lab=bottom3}
C {lab_pin.sym} 180 430 0 0 {name=l58 lab=bottom4}
C {sg13g2_pr/rhigh.sym} 240 400 0 0 {name=RU1 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 370 0 0 {name=l59 lab=bottom4}
C {lab_pin.sym} 240 430 0 0 {name=l60 lab=bottom5}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=RU2 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l61 lab=bottom5}
C {lab_pin.sym} 300 430 0 0 {name=l62 lab=bottom6}
C {sg13g2_pr/rhigh.sym} 360 400 0 0 {name=RU3 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 370 0 0 {name=l63 lab=bottom6}
C {lab_pin.sym} 360 430 0 0 {name=l64 lab=bottom7}
C {sg13g2_pr/rhigh.sym} 420 400 0 0 {name=RU4 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l65 lab=bottom7}
C {lab_pin.sym} 420 430 0 0 {name=l66 lab=bottom8}
C {sg13g2_pr/rhigh.sym} 480 400 0 0 {name=RU5 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 370 0 0 {name=l67 lab=bottom8}
C {lab_pin.sym} 480 430 0 0 {name=l68 lab=bottom9}
C {sg13g2_pr/rhigh.sym} 540 400 0 0 {name=RU6 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 370 0 0 {name=l69 lab=bottom9}
C {lab_pin.sym} 540 430 0 0 {name=l70 lab=bottom10}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=RU7 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l71 lab=bottom10}
C {lab_pin.sym} 600 430 0 0 {name=l72 lab=bottom11}
C {sg13g2_pr/rhigh.sym} 660 400 0 0 {name=RU8 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 370 0 0 {name=l73 lab=bottom11}
C {lab_pin.sym} 660 430 0 0 {name=l74 lab=bottom12}
C {sg13g2_pr/rhigh.sym} 720 400 0 0 {name=RU9 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 0 {name=l75 lab=bottom12}
C {lab_pin.sym} 720 430 0 0 {name=l76 lab=bottom13}
C {sg13g2_pr/rhigh.sym} 780 400 0 0 {name=RU10 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l77 lab=bottom13}
C {lab_pin.sym} 780 430 0 0 {name=l78 lab=bottom14}
C {sg13g2_pr/rhigh.sym} 840 400 0 0 {name=RU11 w=0.5e-6 l=148.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 370 0 0 {name=l79 lab=bottom14}
C {lab_pin.sym} 840 430 0 0 {name=l80 lab=VSS}
T {binary tap tree, LSB first, carries no DC current} -20 560 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MS0_0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
comment="minimum switch, source near 0.6 V"}
C {lab_pin.sym} -20 700 0 0 {name=l81 lab=TRIMB0}
C {lab_pin.sym} 20 670 0 0 {name=l82 lab=tap0}
C {lab_pin.sym} 20 700 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=l84 lab=sel0_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 700 0 0 {name=MS0_1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 700 0 0 {name=l85 lab=TRIMT0}
C {lab_pin.sym} 140 670 0 0 {name=l86 lab=tap1}
C {lab_pin.sym} 140 700 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 140 730 0 0 {name=l88 lab=sel0_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 700 0 0 {name=MS0_2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 700 0 0 {name=l89 lab=TRIMB0}
C {lab_pin.sym} 260 670 0 0 {name=l90 lab=tap2}
C {lab_pin.sym} 260 700 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 260 730 0 0 {name=l92 lab=sel0_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 700 0 0 {name=MS0_3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 700 0 0 {name=l93 lab=TRIMT0}
C {lab_pin.sym} 380 670 0 0 {name=l94 lab=tap3}
C {lab_pin.sym} 380 700 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 380 730 0 0 {name=l96 lab=sel0_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 700 0 0 {name=MS0_4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 700 0 0 {name=l97 lab=TRIMB0}
C {lab_pin.sym} 500 670 0 0 {name=l98 lab=tap4}
C {lab_pin.sym} 500 700 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 500 730 0 0 {name=l100 lab=sel0_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MS0_5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l101 lab=TRIMT0}
C {lab_pin.sym} 620 670 0 0 {name=l102 lab=tap5}
C {lab_pin.sym} 620 700 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 730 0 0 {name=l104 lab=sel0_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 700 0 0 {name=MS0_6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 700 0 0 {name=l105 lab=TRIMB0}
C {lab_pin.sym} 740 670 0 0 {name=l106 lab=tap6}
C {lab_pin.sym} 740 700 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 740 730 0 0 {name=l108 lab=sel0_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 700 0 0 {name=MS0_7 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 700 0 0 {name=l109 lab=TRIMT0}
C {lab_pin.sym} 860 670 0 0 {name=l110 lab=tap7}
C {lab_pin.sym} 860 700 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 860 730 0 0 {name=l112 lab=sel0_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 700 0 0 {name=MS0_8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 700 0 0 {name=l113 lab=TRIMB0}
C {lab_pin.sym} 980 670 0 0 {name=l114 lab=tap8}
C {lab_pin.sym} 980 700 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 980 730 0 0 {name=l116 lab=sel0_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 700 0 0 {name=MS0_9 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 700 0 0 {name=l117 lab=TRIMT0}
C {lab_pin.sym} 1100 670 0 0 {name=l118 lab=tap9}
C {lab_pin.sym} 1100 700 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1100 730 0 0 {name=l120 lab=sel0_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 700 0 0 {name=MS0_10 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l121 lab=TRIMB0}
C {lab_pin.sym} 1220 670 0 0 {name=l122 lab=tap10}
C {lab_pin.sym} 1220 700 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 730 0 0 {name=l124 lab=sel0_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 700 0 0 {name=MS0_11 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 700 0 0 {name=l125 lab=TRIMT0}
C {lab_pin.sym} 1340 670 0 0 {name=l126 lab=tap11}
C {lab_pin.sym} 1340 700 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1340 730 0 0 {name=l128 lab=sel0_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 700 0 0 {name=MS0_12 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 700 0 0 {name=l129 lab=TRIMB0}
C {lab_pin.sym} 1460 670 0 0 {name=l130 lab=tap12}
C {lab_pin.sym} 1460 700 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1460 730 0 0 {name=l132 lab=sel0_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 700 0 0 {name=MS0_13 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 700 0 0 {name=l133 lab=TRIMT0}
C {lab_pin.sym} 1580 670 0 0 {name=l134 lab=tap13}
C {lab_pin.sym} 1580 700 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1580 730 0 0 {name=l136 lab=sel0_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 700 0 0 {name=MS0_14 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 700 0 0 {name=l137 lab=TRIMB0}
C {lab_pin.sym} 1700 670 0 0 {name=l138 lab=tap14}
C {lab_pin.sym} 1700 700 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1700 730 0 0 {name=l140 lab=sel0_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=MS0_15 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 700 0 0 {name=l141 lab=TRIMT0}
C {lab_pin.sym} 1820 670 0 0 {name=l142 lab=tap15}
C {lab_pin.sym} 1820 700 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1820 730 0 0 {name=l144 lab=sel0_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MS1_0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l145 lab=TRIMB1}
C {lab_pin.sym} 20 870 0 0 {name=l146 lab=sel0_0}
C {lab_pin.sym} 20 900 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 930 0 0 {name=l148 lab=sel1_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 900 0 0 {name=MS1_1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 900 0 0 {name=l149 lab=TRIMT1}
C {lab_pin.sym} 140 870 0 0 {name=l150 lab=sel0_1}
C {lab_pin.sym} 140 900 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 140 930 0 0 {name=l152 lab=sel1_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 900 0 0 {name=MS1_2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 900 0 0 {name=l153 lab=TRIMB1}
C {lab_pin.sym} 260 870 0 0 {name=l154 lab=sel0_2}
C {lab_pin.sym} 260 900 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 260 930 0 0 {name=l156 lab=sel1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 900 0 0 {name=MS1_3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 900 0 0 {name=l157 lab=TRIMT1}
C {lab_pin.sym} 380 870 0 0 {name=l158 lab=sel0_3}
C {lab_pin.sym} 380 900 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 380 930 0 0 {name=l160 lab=sel1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 900 0 0 {name=MS1_4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 900 0 0 {name=l161 lab=TRIMB1}
C {lab_pin.sym} 500 870 0 0 {name=l162 lab=sel0_4}
C {lab_pin.sym} 500 900 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 500 930 0 0 {name=l164 lab=sel1_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MS1_5 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l165 lab=TRIMT1}
C {lab_pin.sym} 620 870 0 0 {name=l166 lab=sel0_5}
C {lab_pin.sym} 620 900 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 620 930 0 0 {name=l168 lab=sel1_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 900 0 0 {name=MS1_6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 900 0 0 {name=l169 lab=TRIMB1}
C {lab_pin.sym} 740 870 0 0 {name=l170 lab=sel0_6}
C {lab_pin.sym} 740 900 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 740 930 0 0 {name=l172 lab=sel1_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 900 0 0 {name=MS1_7 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 900 0 0 {name=l173 lab=TRIMT1}
C {lab_pin.sym} 860 870 0 0 {name=l174 lab=sel0_7}
C {lab_pin.sym} 860 900 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 860 930 0 0 {name=l176 lab=sel1_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MS2_0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l177 lab=TRIMB2}
C {lab_pin.sym} 20 1070 0 0 {name=l178 lab=sel1_0}
C {lab_pin.sym} 20 1100 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 20 1130 0 0 {name=l180 lab=sel2_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1100 0 0 {name=MS2_1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1100 0 0 {name=l181 lab=TRIMT2}
C {lab_pin.sym} 140 1070 0 0 {name=l182 lab=sel1_1}
C {lab_pin.sym} 140 1100 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 140 1130 0 0 {name=l184 lab=sel2_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1100 0 0 {name=MS2_2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1100 0 0 {name=l185 lab=TRIMB2}
C {lab_pin.sym} 260 1070 0 0 {name=l186 lab=sel1_2}
C {lab_pin.sym} 260 1100 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 260 1130 0 0 {name=l188 lab=sel2_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1100 0 0 {name=MS2_3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1100 0 0 {name=l189 lab=TRIMT2}
C {lab_pin.sym} 380 1070 0 0 {name=l190 lab=sel1_3}
C {lab_pin.sym} 380 1100 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 380 1130 0 0 {name=l192 lab=sel2_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MS3_0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l193 lab=TRIMB3}
C {lab_pin.sym} 20 1270 0 0 {name=l194 lab=sel2_0}
C {lab_pin.sym} 20 1300 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 20 1330 0 0 {name=l196 lab=FB}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1300 0 0 {name=MS3_1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 1300 0 0 {name=l197 lab=TRIMT3}
C {lab_pin.sym} 140 1270 0 0 {name=l198 lab=sel2_1}
C {lab_pin.sym} 140 1300 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 140 1330 0 0 {name=l200 lab=FB}
T {trim inverters on VIN} -20 1500 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1640 0 0 {name=MPA0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
comment="static, minimum size"}
C {lab_pin.sym} -20 1640 0 0 {name=l201 lab=TRIM0}
C {lab_pin.sym} 20 1610 0 0 {name=l202 lab=VIN}
C {lab_pin.sym} 20 1640 0 0 {name=l203 lab=VIN}
C {lab_pin.sym} 20 1670 0 0 {name=l204 lab=TRIMB0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1740 0 0 {name=MNA0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1740 0 0 {name=l205 lab=TRIM0}
C {lab_pin.sym} 20 1710 0 0 {name=l206 lab=TRIMB0}
C {lab_pin.sym} 20 1740 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 20 1770 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1640 0 0 {name=MPB0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 130 1640 0 0 {name=l209 lab=TRIMB0}
C {lab_pin.sym} 170 1610 0 0 {name=l210 lab=VIN}
C {lab_pin.sym} 170 1640 0 0 {name=l211 lab=VIN}
C {lab_pin.sym} 170 1670 0 0 {name=l212 lab=TRIMT0}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1740 0 0 {name=MNB0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 130 1740 0 0 {name=l213 lab=TRIMB0}
C {lab_pin.sym} 170 1710 0 0 {name=l214 lab=TRIMT0}
C {lab_pin.sym} 170 1740 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 170 1770 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1640 0 0 {name=MPA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1640 0 0 {name=l217 lab=TRIM1}
C {lab_pin.sym} 320 1610 0 0 {name=l218 lab=VIN}
C {lab_pin.sym} 320 1640 0 0 {name=l219 lab=VIN}
C {lab_pin.sym} 320 1670 0 0 {name=l220 lab=TRIMB1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1740 0 0 {name=MNA1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1740 0 0 {name=l221 lab=TRIM1}
C {lab_pin.sym} 320 1710 0 0 {name=l222 lab=TRIMB1}
C {lab_pin.sym} 320 1740 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 320 1770 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1640 0 0 {name=MPB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 430 1640 0 0 {name=l225 lab=TRIMB1}
C {lab_pin.sym} 470 1610 0 0 {name=l226 lab=VIN}
C {lab_pin.sym} 470 1640 0 0 {name=l227 lab=VIN}
C {lab_pin.sym} 470 1670 0 0 {name=l228 lab=TRIMT1}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1740 0 0 {name=MNB1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 430 1740 0 0 {name=l229 lab=TRIMB1}
C {lab_pin.sym} 470 1710 0 0 {name=l230 lab=TRIMT1}
C {lab_pin.sym} 470 1740 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 470 1770 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1640 0 0 {name=MPA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1640 0 0 {name=l233 lab=TRIM2}
C {lab_pin.sym} 620 1610 0 0 {name=l234 lab=VIN}
C {lab_pin.sym} 620 1640 0 0 {name=l235 lab=VIN}
C {lab_pin.sym} 620 1670 0 0 {name=l236 lab=TRIMB2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1740 0 0 {name=MNA2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1740 0 0 {name=l237 lab=TRIM2}
C {lab_pin.sym} 620 1710 0 0 {name=l238 lab=TRIMB2}
C {lab_pin.sym} 620 1740 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 620 1770 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1640 0 0 {name=MPB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1640 0 0 {name=l241 lab=TRIMB2}
C {lab_pin.sym} 770 1610 0 0 {name=l242 lab=VIN}
C {lab_pin.sym} 770 1640 0 0 {name=l243 lab=VIN}
C {lab_pin.sym} 770 1670 0 0 {name=l244 lab=TRIMT2}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 1740 0 0 {name=MNB2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1740 0 0 {name=l245 lab=TRIMB2}
C {lab_pin.sym} 770 1710 0 0 {name=l246 lab=TRIMT2}
C {lab_pin.sym} 770 1740 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 770 1770 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1640 0 0 {name=MPA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1640 0 0 {name=l249 lab=TRIM3}
C {lab_pin.sym} 920 1610 0 0 {name=l250 lab=VIN}
C {lab_pin.sym} 920 1640 0 0 {name=l251 lab=VIN}
C {lab_pin.sym} 920 1670 0 0 {name=l252 lab=TRIMB3}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1740 0 0 {name=MNA3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1740 0 0 {name=l253 lab=TRIM3}
C {lab_pin.sym} 920 1710 0 0 {name=l254 lab=TRIMB3}
C {lab_pin.sym} 920 1740 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 920 1770 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 1640 0 0 {name=MPB3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 1640 0 0 {name=l257 lab=TRIMB3}
C {lab_pin.sym} 1070 1610 0 0 {name=l258 lab=VIN}
C {lab_pin.sym} 1070 1640 0 0 {name=l259 lab=VIN}
C {lab_pin.sym} 1070 1670 0 0 {name=l260 lab=TRIMT3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1740 0 0 {name=MNB3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 1740 0 0 {name=l261 lab=TRIMB3}
C {lab_pin.sym} 1070 1710 0 0 {name=l262 lab=TRIMT3}
C {lab_pin.sym} 1070 1740 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1070 1770 0 0 {name=l264 lab=VSS}
T {compensation, ten times the string's own capacitance} -20 1940 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2040 0 0 {name=CT model=cap_cmim w=32.7e-6 l=32.7e-6 m=1 spiceprefix=X
comment="1.6 pF, bottom plate on VOUT"}
C {lab_pin.sym} 0 2010 0 0 {name=l265 lab=FB}
C {lab_pin.sym} 0 2070 0 0 {name=l266 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 150 2040 0 0 {name=CB model=cap_cmim w=29.4e-6 l=29.4e-6 m=1 spiceprefix=X
comment="1.30 pF, the ratio of the string at mid-range of the taps"}
C {lab_pin.sym} 150 2010 0 0 {name=l267 lab=FB}
C {lab_pin.sym} 150 2070 0 0 {name=l268 lab=VSS}
