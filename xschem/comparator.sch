v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST STAGE} -160 -90 0 0 0.4 0.4 {}
T {8 IB, sets the slew of X} 440 61 0 0 0.2 0.2 {}
T {input pair, 2 um long for matching} 40 191 0 1 0.2 0.2 {}
T {input pair, 2 um long for matching} 600 191 0 0 0.2 0.2 {}
T {4 IB at the density of the NCAS master} 40 291 0 1 0.2 0.2 {}
T {4 IB at the density of the NCAS master} 600 291 0 0 0.2 0.2 {}
T {mirror at 4 IB, small gate
keeps the D pole fast} 40 385 0 1 0.2 0.2 {}
T {mirror at 4 IB, small gate
keeps the D pole fast} 600 385 0 0 0.2 0.2 {}
T {CLAMP OF X} 880 -90 0 0 0.4 0.4 {}
T {IB/2 for the clamp reference, which
nothing else loads} 1050 55 0 1 0.2 0.2 {}
T {puts CLH one follower VGS above CLM} 1050 191 0 1 0.2 0.2 {}
T {low clamp, IB/8 at balance,
small gate keeps X light} 1630 105 0 0 0.2 0.2 {}
T {same density as M6, so CLM tracks D} 1050 311 0 1 0.2 0.2 {}
T {high clamp, IB/8 at balance,
small gate keeps X light} 1630 245 0 0 0.2 0.2 {}
T {SINK REFERENCE} 1880 -90 0 0 0.4 0.4 {}
T {IB/4, apart from CLM so that the sinks
cannot kick the clamps} 2050 55 0 1 0.2 0.2 {}
T {cascode gate for M14,
one VGS above SNK} 2050 185 0 1 0.2 0.2 {}
T {4 IB per square, as CLM} 2050 311 0 1 0.2 0.2 {}
T {SECOND STAGE} -160 610 0 0 0.4 0.4 {}
T {about 6 IB load, two fingers around
one Y drain} 40 755 0 1 0.2 0.2 {}
T {cascode, keeps the swing of Y off X} 40 901 0 1 0.2 0.2 {}
T {pulls Y low while the bias is off,
2 um long to keep the Y track short} 590 935 0 0 0.2 0.2 {}
T {about 6 IB at the balance of X,
short to keep X light} 40 1015 0 1 0.2 0.2 {}
T {DECISION} 880 610 0 0 0.4 0.4 {}
T {turns on about 0.7 V below VIN, so
release needs little swing of Y} 1370 755 0 0 0.2 0.2 {}
T {minimum gate on Y} 1370 881 0 0 0.2 0.2 {}
T {4 IB, bounds the current while Y
crosses, sets the fall of Z} 1370 995 0 0 0.2 0.2 {}
T {FIRST INVERTER} 1560 610 0 0 0.4 0.4 {}
T {strong, switches while Z is near VIN} 1830 761 0 0 0.2 0.2 {}
T {minimum} 1830 881 0 0 0.2 0.2 {}
T {32 IB, bounds the
crowbar while Z falls} 1830 995 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 2020 610 0 0 0.4 0.4 {}
T {taper} 2250 761 0 0 0.2 0.2 {}
T {long, W1 ends its fall
on a bounded sink} 2250 875 0 0 0.2 0.2 {}
T {drives the latch input and wire in
about 1 ns} 2670 755 0 0 0.2 0.2 {}
T {drives the latch input and wire in
about 1 ns} 2670 875 0 0 0.2 0.2 {}
N 60 0 320 0 {lab=VIN}
N 320 0 500 0 {lab=VIN}
N 60 470 200 470 {lab=VSS}
N 200 470 440 470 {lab=VSS}
N 440 470 500 470 {lab=VSS}
N 320 0 320 40 {lab=VIN}
N 320 40 320 70 {lab=VIN}
N 240 70 280 70 {lab=PBIAS}
N 320 100 320 140 {lab=TAIL}
N 200 140 260 140 {lab=TAIL}
N 260 140 320 140 {lab=TAIL}
N 320 140 440 140 {lab=TAIL}
N 200 140 200 170 {lab=TAIL}
N 200 170 200 200 {lab=TAIL}
N 440 140 440 170 {lab=TAIL}
N 440 170 440 200 {lab=TAIL}
N 240 200 270 200 {lab=FB}
N 370 200 400 200 {lab=VREF}
N 200 230 200 250 {lab=D}
N 200 250 200 270 {lab=D}
N 440 230 440 250 {lab=X}
N 440 250 440 270 {lab=X}
N 440 250 560 250 {lab=X}
N 240 300 340 300 {lab=NCAS}
N 340 300 400 300 {lab=NCAS}
N 90 300 200 300 {lab=VSS}
N 440 300 550 300 {lab=VSS}
N 200 330 200 350 {lab=D1}
N 200 350 200 370 {lab=D1}
N 440 330 440 350 {lab=X1}
N 440 350 440 370 {lab=X1}
N 240 400 340 400 {lab=D}
N 340 400 400 400 {lab=D}
N 200 400 200 430 {lab=VSS}
N 200 430 200 470 {lab=VSS}
N 440 400 440 430 {lab=VSS}
N 440 430 440 470 {lab=VSS}
N 1080 0 1200 0 {lab=VIN}
N 1200 0 1460 0 {lab=VIN}
N 1460 0 1540 0 {lab=VIN}
N 1080 400 1200 400 {lab=VSS}
N 1200 400 1460 400 {lab=VSS}
N 1460 400 1540 400 {lab=VSS}
N 1200 0 1200 40 {lab=VIN}
N 1200 40 1200 70 {lab=VIN}
N 1120 70 1160 70 {lab=PBIAS}
N 1200 100 1200 120 {lab=CLH}
N 1200 120 1200 150 {lab=CLH}
N 1200 150 1200 170 {lab=CLH}
N 1160 150 1160 200 {lab=CLH}
N 1160 150 1200 150 {lab=CLH}
N 1200 200 1310 200 {lab=VSS}
N 1200 120 1330 120 {lab=CLH}
N 1330 120 1420 120 {lab=CLH}
N 1460 0 1460 90 {lab=VIN}
N 1460 120 1570 120 {lab=VSS}
N 1200 230 1200 250 {lab=CLM}
N 1200 250 1200 270 {lab=CLM}
N 1200 270 1200 290 {lab=CLM}
N 1160 270 1160 320 {lab=CLM}
N 1160 270 1200 270 {lab=CLM}
N 1200 320 1200 350 {lab=VSS}
N 1200 350 1200 400 {lab=VSS}
N 1460 150 1460 180 {lab=X}
N 1460 180 1460 210 {lab=X}
N 1460 210 1460 230 {lab=X}
N 1420 210 1420 260 {lab=X}
N 1420 210 1460 210 {lab=X}
N 1460 180 1570 180 {lab=X}
N 1460 260 1460 290 {lab=VSS}
N 1460 290 1460 400 {lab=VSS}
N 2080 0 2200 0 {lab=VIN}
N 2200 0 2300 0 {lab=VIN}
N 2080 400 2200 400 {lab=VSS}
N 2200 400 2300 400 {lab=VSS}
N 2200 0 2200 40 {lab=VIN}
N 2200 40 2200 70 {lab=VIN}
N 2120 70 2160 70 {lab=PBIAS}
N 2200 100 2200 125 {lab=SNKH}
N 2200 125 2200 150 {lab=SNKH}
N 2200 150 2200 170 {lab=SNKH}
N 2160 150 2160 200 {lab=SNKH}
N 2160 150 2200 150 {lab=SNKH}
N 2200 125 2310 125 {lab=SNKH}
N 2200 200 2310 200 {lab=VSS}
N 2200 230 2200 250 {lab=SNK}
N 2200 250 2200 270 {lab=SNK}
N 2200 270 2200 290 {lab=SNK}
N 2160 270 2160 320 {lab=SNK}
N 2160 270 2200 270 {lab=SNK}
N 2200 250 2310 250 {lab=SNK}
N 2200 320 2200 350 {lab=VSS}
N 2200 350 2200 400 {lab=VSS}
N 60 700 200 700 {lab=VIN}
N 200 700 520 700 {lab=VIN}
N 60 1100 200 1100 {lab=VSS}
N 200 1100 460 1100 {lab=VSS}
N 460 1100 520 1100 {lab=VSS}
N 200 700 200 740 {lab=VIN}
N 200 740 200 770 {lab=VIN}
N 120 770 160 770 {lab=PBIAS}
N 200 800 200 840 {lab=Y}
N 200 840 200 880 {lab=Y}
N 120 910 160 910 {lab=SNKH}
N 200 910 310 910 {lab=VSS}
N 200 840 460 840 {lab=Y}
N 460 840 460 920 {lab=Y}
N 460 840 570 840 {lab=Y}
N 390 950 420 950 {lab=VREF}
N 460 950 460 980 {lab=VSS}
N 460 980 460 1100 {lab=VSS}
N 200 940 200 970 {lab=YC}
N 200 970 200 1000 {lab=YC}
N 120 1030 160 1030 {lab=X}
N 200 1030 200 1060 {lab=VSS}
N 200 1060 200 1100 {lab=VSS}
N 1080 700 1200 700 {lab=VIN}
N 1200 700 1660 700 {lab=VIN}
N 1660 700 2120 700 {lab=VIN}
N 2120 700 2540 700 {lab=VIN}
N 2540 700 2700 700 {lab=VIN}
N 1080 1100 1200 1100 {lab=VSS}
N 1200 1100 1660 1100 {lab=VSS}
N 1660 1100 2120 1100 {lab=VSS}
N 2120 1100 2540 1100 {lab=VSS}
N 2540 1100 2700 1100 {lab=VSS}
N 1200 700 1200 740 {lab=VIN}
N 1200 740 1200 770 {lab=VIN}
N 1200 800 1200 830 {lab=Z}
N 1200 830 1200 860 {lab=Z}
N 1160 770 1160 830 {lab=Y}
N 1160 830 1160 890 {lab=Y}
N 1200 890 1310 890 {lab=VSS}
N 1200 920 1200 950 {lab=Z1}
N 1200 950 1200 980 {lab=Z1}
N 1120 1010 1160 1010 {lab=SNK}
N 1200 1010 1200 1040 {lab=VSS}
N 1200 1040 1200 1100 {lab=VSS}
N 1120 830 1160 830 {lab=Y}
N 1660 700 1660 740 {lab=VIN}
N 1660 740 1660 770 {lab=VIN}
N 1660 800 1660 830 {lab=W1}
N 1660 830 1660 860 {lab=W1}
N 1620 770 1620 830 {lab=Z}
N 1620 830 1620 890 {lab=Z}
N 1660 890 1770 890 {lab=VSS}
N 1660 920 1660 950 {lab=W1N}
N 1660 950 1660 980 {lab=W1N}
N 1580 1010 1620 1010 {lab=SNK}
N 1660 1010 1660 1040 {lab=VSS}
N 1660 1040 1660 1100 {lab=VSS}
N 1200 830 1260 830 {lab=Z}
N 1260 830 1620 830 {lab=Z}
N 2120 700 2120 740 {lab=VIN}
N 2120 740 2120 770 {lab=VIN}
N 2120 800 2120 830 {lab=W2}
N 2120 830 2120 860 {lab=W2}
N 2080 770 2080 830 {lab=W1}
N 2080 830 2080 890 {lab=W1}
N 2120 890 2120 920 {lab=VSS}
N 2120 920 2120 1100 {lab=VSS}
N 1660 830 1720 830 {lab=W1}
N 1720 830 2080 830 {lab=W1}
N 2540 700 2540 740 {lab=VIN}
N 2540 740 2540 770 {lab=VIN}
N 2540 800 2540 830 {lab=COMP}
N 2540 830 2540 860 {lab=COMP}
N 2500 770 2500 830 {lab=W2}
N 2500 830 2500 890 {lab=W2}
N 2540 890 2540 920 {lab=VSS}
N 2540 920 2540 1100 {lab=VSS}
N 2120 830 2180 830 {lab=W2}
N 2180 830 2500 830 {lab=W2}
N 2540 830 2650 830 {lab=COMP}
C {iopin.sym} -460 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -460 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 80 0 0 {name=p3 lab=VREF}
C {ipin.sym} -460 120 0 0 {name=p4 lab=FB}
C {ipin.sym} -460 160 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} -460 200 0 0 {name=p6 lab=NCAS}
C {opin.sym} -460 240 0 0 {name=p7 lab=COMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 70 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 200 0 1 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 300 0 1 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 400 0 1 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 70 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 200 0 0 {name=M9 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 120 0 0 {name=M11 l=5u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 320 0 0 {name=M10 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=M12 l=5u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 70 0 0 {name=M29 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 200 0 0 {name=M30 l=4u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 320 0 0 {name=M31 l=4u w=0.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 770 0 0 {name=M15 l=2.2u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 910 0 0 {name=M14 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 950 0 0 {name=M16 l=2u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 1030 0 0 {name=M13 l=0.7u w=0.95u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 770 0 0 {name=M17 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 890 0 0 {name=M18 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 1010 0 0 {name=M19 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 770 0 0 {name=M22 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 890 0 0 {name=M23 l=0.6u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 1010 0 0 {name=M24 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 770 0 0 {name=M25 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 890 0 0 {name=M26 l=1u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 770 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 890 0 0 {name=M28 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} 60 470 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 240 70 0 0 {name=l3 lab=PBIAS}
C {lab_wire.sym} 260 140 0 0 {name=l4 lab=TAIL}
C {lab_pin.sym} 270 200 0 1 {name=l5 lab=FB}
C {lab_pin.sym} 370 200 0 0 {name=l6 lab=VREF}
C {lab_wire.sym} 200 250 0 0 {name=l7 lab=D}
C {lab_pin.sym} 560 250 0 1 {name=l8 lab=X}
C {lab_wire.sym} 340 300 0 0 {name=l9 lab=NCAS}
C {lab_pin.sym} 90 300 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 550 300 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 200 350 0 0 {name=l12 lab=D1}
C {lab_wire.sym} 440 350 0 0 {name=l13 lab=X1}
C {lab_wire.sym} 340 400 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1080 0 0 0 {name=l15 lab=VIN}
C {lab_pin.sym} 1080 400 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1120 70 0 0 {name=l17 lab=PBIAS}
C {lab_pin.sym} 1310 200 0 1 {name=l18 lab=VSS}
C {lab_wire.sym} 1330 120 0 0 {name=l19 lab=CLH}
C {lab_pin.sym} 1570 120 0 1 {name=l20 lab=VSS}
C {lab_wire.sym} 1200 250 0 0 {name=l21 lab=CLM}
C {lab_pin.sym} 1570 180 0 1 {name=l22 lab=X}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 2080 400 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 2120 70 0 0 {name=l25 lab=PBIAS}
C {lab_pin.sym} 2310 125 0 1 {name=l26 lab=SNKH}
C {lab_pin.sym} 2310 200 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2310 250 0 1 {name=l28 lab=SNK}
C {lab_pin.sym} 60 700 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 60 1100 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 120 770 0 0 {name=l31 lab=PBIAS}
C {lab_pin.sym} 120 910 0 0 {name=l32 lab=SNKH}
C {lab_pin.sym} 310 910 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 570 840 0 1 {name=l34 lab=Y}
C {lab_pin.sym} 390 950 0 0 {name=l35 lab=VREF}
C {lab_wire.sym} 200 970 0 0 {name=l36 lab=YC}
C {lab_pin.sym} 120 1030 0 0 {name=l37 lab=X}
C {lab_pin.sym} 1080 700 0 0 {name=l38 lab=VIN}
C {lab_pin.sym} 1080 1100 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1310 890 0 1 {name=l40 lab=VSS}
C {lab_wire.sym} 1200 950 0 0 {name=l41 lab=Z1}
C {lab_pin.sym} 1120 1010 0 0 {name=l42 lab=SNK}
C {lab_pin.sym} 1120 830 0 0 {name=l43 lab=Y}
C {lab_pin.sym} 1770 890 0 1 {name=l44 lab=VSS}
C {lab_wire.sym} 1660 950 0 0 {name=l45 lab=W1N}
C {lab_pin.sym} 1580 1010 0 0 {name=l46 lab=SNK}
C {lab_wire.sym} 1260 830 0 0 {name=l47 lab=Z}
C {lab_wire.sym} 1720 830 0 0 {name=l48 lab=W1}
C {lab_wire.sym} 2180 830 0 0 {name=l49 lab=W2}
C {lab_pin.sym} 2650 830 0 1 {name=l50 lab=COMP}
