v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every supply symbol carries global=false. Without it xschem writes .GLOBAL VIN
and VSS, which would join the supplies of every cell in the netlist.} -200 -230 0 0 0.2 0.2 {}
T {CLOCK BUFFERS} -40 -160 0 0 0.4 0.4 {}
T {minimum, CLKB switches
only during a call} 200 -26 0 0 0.2 0.2 {}
T {minimum, CLKB switches
only during a call} 200 94 0 0 0.2 0.2 {}
T {minimum, on the VIN side so
that CLK draws nothing from VIN
between calls} 200 -116 0 0 0.2 0.2 {}
T {minimum, holds CLKB low
between calls} 200 194 0 0 0.2 0.2 {}
T {CLOCK GATE} -40 270 0 0 0.4 0.4 {}
T {minimum} 560 314 0 0 0.2 0.2 {}
T {minimum} 560 414 0 0 0.2 0.2 {}
T {minimum} 560 534 0 0 0.2 0.2 {}
T {minimum} 800 534 0 0 0.2 0.2 {}
T {gates of both
clock buffers} 2240 2985 0 0 0.2 0.2 {}
T {stack node, which has no
junction area in the schematic;
ngspice stopped at it without} 2540 2985 0 0 0.2 0.2 {}
T {buffers CLK, whose
1 kohm source must
see one gate only} 560 -26 0 0 0.2 0.2 {}
T {buffers CLK, whose
1 kohm source must
see one gate only} 560 94 0 0 0.2 0.2 {}
T {REQUEST LATCH} 860 -120 0 0 0.4 0.4 {}
T {minimum} 1100 -26 0 0 0.2 0.2 {}
T {minimum} 1100 74 0 0 0.2 0.2 {}
T {minimum} 1100 174 0 0 0.2 0.2 {}
T {minimum} 1100 274 0 0 0.2 0.2 {}
T {minimum} 1400 -26 0 0 0.2 0.2 {}
T {minimum} 1400 74 0 0 0.2 0.2 {}
T {minimum} 1400 174 0 0 0.2 0.2 {}
T {minimum} 1400 274 0 0 0.2 0.2 {}
T {long, the keeper fights
the clearing PMOS while
DONEB falls slowly} 1400 374 0 0 0.2 0.2 {}
T {timer clears
the request} 1700 74 0 0 0.2 0.2 {}
T {minimum} 2240 64 0 0 0.2 0.2 {}
T {minimum} 2240 184 0 0 0.2 0.2 {}
T {6 fF, powers up
with no request} 1930 95 0 0 0.2 0.2 {}
T {PHASE 1 REQUEST} 2440 -120 0 0 0.4 0.4 {}
T {minimum} 2600 -26 0 0 0.2 0.2 {}
T {minimum} 2840 -26 0 0 0.2 0.2 {}
T {minimum} 2600 84 0 0 0.2 0.2 {}
T {minimum} 2600 184 0 0 0.2 0.2 {}
T {minimum} 3160 -36 0 0 0.2 0.2 {}
T {minimum} 3160 84 0 0 0.2 0.2 {}
T {PHASE 1 TIMER} -40 640 0 0 0.4 0.4 {}
T {RAMP} 40 700 0 0 0.3 0.3 {}
T {TRIP POINT} 1440 700 0 0 0.3 0.3 {}
T {DONE} 2040 700 0 0 0.3 0.3 {}
T {minimum, TC has the whole
rest time to recharge} 800 774 0 0 0.2 0.2 {}
T {13 fF plus about 4 fF of
gates and junctions, sets
about 120 ns, centred in
80 to 150 ns over the
corners of the real bias} 1190 880 0 0 0.2 0.2 {}
T {4 IB, drawn only
in phase 1} 200 774 0 0 0.2 0.2 {}
T {minimum} 200 874 0 0 0.2 0.2 {}
T {long, matches
the ramp sink} 200 974 0 0 0.2 0.2 {}
T {minimum} 460 974 0 0 0.2 0.2 {}
T {twice the diode,
8 IB of ramp current} 800 974 0 0 0.2 0.2 {}
T {minimum, trips near
Vtn plus Vtp} 1600 974 0 0 0.2 0.2 {}
T {one Vtp under the trip,
so the ramp height follows
the corner like IB} 1600 1074 0 0 0.2 0.2 {}
T {4 IB, starves the gate
on the slow ramp} 1600 774 0 0 0.2 0.2 {}
T {minimum} 1600 874 0 0 0.2 0.2 {}
T {minimum} 1900 974 0 0 0.2 0.2 {}
T {long, stays off at the
low level of X (one Vtp)} 2200 974 0 0 0.2 0.2 {}
T {2 IB, holds DONEB
against leakage} 2200 774 0 0 0.2 0.2 {}
T {minimum} 2200 874 0 0 0.2 0.2 {}
T {minimum} 2500 874 0 0 0.2 0.2 {}
T {X has no snap device, because ngspice stopped with
a NaN at the regenerative edge of X and DONEB.} 1440 1200 0 0 0.2 0.2 {}
T {6 fF, keeps the edge
of DONEB smooth} 2830 955 0 0 0.2 0.2 {}
T {NON-OVERLAP GATES} -40 1400 0 0 0.4 0.4 {}
T {S1 GATE SENSE} 40 1460 0 0 0.3 0.3 {}
T {PHASE 2 ENABLE} 540 1460 0 0 0.3 0.3 {}
T {PHASE 1 ENABLE} 540 2140 0 0 0.3 0.3 {}
T {strong, high threshold} 200 1534 0 0 0.2 0.2 {}
T {weak, high threshold, so S1
is off before S4 closes} 200 1654 0 0 0.2 0.2 {}
T {long, sets the dead time} 700 1594 0 0 0.2 0.2 {}
T {long, sets the dead time} 700 1694 0 0 0.2 0.2 {}
T {long, sets the dead time} 700 1794 0 0 0.2 0.2 {}
T {minimum} 700 1914 0 0 0.2 0.2 {}
T {minimum} 940 1914 0 0 0.2 0.2 {}
T {minimum} 1180 1914 0 0 0.2 0.2 {}
T {G4 DRIVER} 1320 1700 0 0 0.4 0.4 {}
T {turns S4 off fast} 1500 1794 0 0 0.2 0.2 {}
T {long, limits crowbar on
the slow NOR edge} 1500 1914 0 0 0.2 0.2 {}
T {S4 gate 30 fF plus route
in about 1 ns} 1900 1794 0 0 0.2 0.2 {}
T {small, S4 turn-off is sensed
and limits crowbar} 1900 1914 0 0 0.2 0.2 {}
T {G3 DRIVER} 2120 1700 0 0 0.4 0.4 {}
T {minimum} 2300 1794 0 0 0.2 0.2 {}
T {minimum} 2540 1794 0 0 0.2 0.2 {}
T {long, S4 ahead of S3
by about 1 ns} 2300 1904 0 0 0.2 0.2 {}
T {long, S4 ahead of S3
by about 1 ns} 2300 2004 0 0 0.2 0.2 {}
T {S3 gate 15 fF
plus route} 2900 1784 0 0 0.2 0.2 {}
T {S3 gate 15 fF
plus route} 2900 1904 0 0 0.2 0.2 {}
T {long, sets the dead time} 700 2274 0 0 0.2 0.2 {}
T {long, sets the dead time} 700 2374 0 0 0.2 0.2 {}
T {long, sets the dead time} 700 2474 0 0 0.2 0.2 {}
T {minimum} 700 2594 0 0 0.2 0.2 {}
T {minimum} 940 2594 0 0 0.2 0.2 {}
T {minimum} 1180 2594 0 0 0.2 0.2 {}
T {G2 DRIVER} 1320 2380 0 0 0.4 0.4 {}
T {turns S2 off fast} 1500 2474 0 0 0.2 0.2 {}
T {long, limits crowbar on
the slow NOR edge} 1500 2594 0 0 0.2 0.2 {}
T {S2 gate 20 fF plus route
in about 1 ns} 1900 2474 0 0 0.2 0.2 {}
T {small, S2 turn-off is sensed
and limits crowbar} 1900 2594 0 0 0.2 0.2 {}
T {G1B DRIVER} 2120 2380 0 0 0.4 0.4 {}
T {minimum} 2300 2474 0 0 0.2 0.2 {}
T {minimum} 2540 2474 0 0 0.2 0.2 {}
T {long, S2 ahead of S1
by about 1 ns} 2300 2584 0 0 0.2 0.2 {}
T {long, S2 ahead of S1
by about 1 ns} 2300 2684 0 0 0.2 0.2 {}
T {fan-out of about four} 2900 2464 0 0 0.2 0.2 {}
T {minimum} 2900 2584 0 0 0.2 0.2 {}
T {S1 gate 30 fF plus route
in about 1 ns} 3300 2464 0 0 0.2 0.2 {}
T {S1 gate 30 fF plus route
in about 1 ns} 3300 2584 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -40 2880 0 0 0.4 0.4 {}
T {latch clock} 140 2985 0 0 0.2 0.2 {}
T {latch clock} 440 2985 0 0 0.2 0.2 {}
T {timer and
both sides} 740 2985 0 0 0.2 0.2 {}
T {timer and
both sides} 1040 2985 0 0 0.2 0.2 {}
T {short} 1340 2985 0 0 0.2 0.2 {}
T {back to
the latch} 1640 2985 0 0 0.2 0.2 {}
T {timer
sense node} 1940 2985 0 0 0.2 0.2 {}
N 80 0 80 60 {lab=CLK}
N 80 60 80 120 {lab=CLK}
N 120 30 120 60 {lab=CLKB}
N 120 60 120 90 {lab=CLKB}
N 40 60 80 60 {lab=CLK}
N 120 60 440 60 {lab=CLKB}
N 440 0 440 60 {lab=CLKB}
N 440 60 440 120 {lab=CLKB}
N 480 30 480 60 {lab=CLKI}
N 480 60 480 90 {lab=CLKI}
N 480 60 520 60 {lab=CLKI}
N 910 0 980 0 {lab=COMP}
N 910 0 910 150 {lab=COMP}
N 910 300 980 300 {lab=COMP}
N 910 150 910 300 {lab=COMP}
N 870 150 910 150 {lab=COMP}
N 1020 30 1020 70 {lab=MB_P1}
N 1020 130 1020 150 {lab=MB}
N 1020 150 1020 170 {lab=MB}
N 1020 230 1020 270 {lab=MB_N1}
N 1320 30 1320 70 {lab=MB_P2}
N 1320 130 1320 150 {lab=MB}
N 1320 150 1320 170 {lab=MB}
N 1320 230 1320 270 {lab=MB_N2}
N 1320 330 1320 370 {lab=MB_N3}
N 1620 130 1620 150 {lab=MB}
N 2120 90 2120 150 {lab=MB}
N 2120 150 2120 210 {lab=MB}
N 2160 120 2160 150 {lab=M}
N 2160 150 2160 180 {lab=M}
N 2160 150 2200 150 {lab=M}
N 1020 150 1320 150 {lab=MB}
N 1320 150 1620 150 {lab=MB}
N 1620 150 2120 150 {lab=MB}
N 2520 30 2520 50 {lab=P1B}
N 2760 30 2760 50 {lab=P1B}
N 2520 50 2760 50 {lab=P1B}
N 2520 50 2520 80 {lab=P1B}
N 2520 140 2520 180 {lab=P1B_N}
N 480 370 480 410 {lab=ENB_P}
N 480 470 480 500 {lab=ENB}
N 480 500 480 530 {lab=ENB}
N 480 500 720 500 {lab=ENB}
N 720 500 720 530 {lab=ENB}
N 720 500 780 500 {lab=ENB}
N 2760 50 3040 50 {lab=P1B}
N 3040 -10 3040 50 {lab=P1B}
N 3040 50 3040 110 {lab=P1B}
N 3080 20 3080 50 {lab=P1}
N 3080 50 3080 80 {lab=P1}
N 3080 50 3120 50 {lab=P1}
N 40 800 80 800 {lab=PBIAS}
N 120 830 120 870 {lab=NB_P}
N 120 930 120 950 {lab=NB}
N 120 950 120 970 {lab=NB}
N 80 950 80 1000 {lab=NB}
N 80 950 120 950 {lab=NB}
N 380 950 380 970 {lab=NB}
N 120 950 380 950 {lab=NB}
N 380 950 680 950 {lab=NB}
N 680 950 680 1000 {lab=NB}
N 720 830 720 900 {lab=TC}
N 720 900 720 970 {lab=TC}
N 720 900 1060 900 {lab=TC}
N 1520 1030 1520 1070 {lab=TS}
N 1480 1100 1480 1130 {lab=VSS}
N 1520 830 1520 870 {lab=X_P}
N 1520 930 1520 950 {lab=X}
N 1520 950 1520 970 {lab=X}
N 1520 950 1820 950 {lab=X}
N 1820 950 2060 950 {lab=X}
N 2060 950 2060 1000 {lab=X}
N 2060 1000 2080 1000 {lab=X}
N 1820 950 1820 970 {lab=X}
N 2120 830 2120 870 {lab=DONEB_P}
N 2120 930 2120 950 {lab=DONEB}
N 2120 950 2120 970 {lab=DONEB}
N 2120 950 2420 950 {lab=DONEB}
N 2420 950 2700 950 {lab=DONEB}
N 2420 930 2420 950 {lab=DONEB}
N 80 1560 80 1620 {lab=G1B}
N 80 1620 80 1680 {lab=G1B}
N 120 1590 120 1620 {lab=G1}
N 120 1620 120 1650 {lab=G1}
N 40 1620 80 1620 {lab=G1B}
N 120 1620 580 1620 {lab=G1}
N 620 1650 620 1690 {lab=Y4_P1}
N 620 1750 620 1790 {lab=Y4_P2}
N 620 1850 620 1880 {lab=Y4}
N 620 1880 620 1910 {lab=Y4}
N 860 1880 860 1910 {lab=Y4}
N 620 1880 860 1880 {lab=Y4}
N 1100 1880 1100 1910 {lab=Y4}
N 860 1880 1100 1880 {lab=Y4}
N 1100 1880 1380 1880 {lab=Y4}
N 1380 1820 1380 1880 {lab=Y4}
N 1380 1880 1380 1940 {lab=Y4}
N 1420 1850 1420 1880 {lab=Y4B}
N 1420 1880 1420 1910 {lab=Y4B}
N 1420 1880 1780 1880 {lab=Y4B}
N 1780 1820 1780 1880 {lab=Y4B}
N 1780 1880 1780 1940 {lab=Y4B}
N 1820 1850 1820 1880 {lab=G4}
N 1820 1880 1820 1910 {lab=G4}
N 1820 1880 1860 1880 {lab=G4}
N 2220 1850 2220 1870 {lab=A3}
N 2460 1850 2460 1870 {lab=A3}
N 2220 1870 2460 1870 {lab=A3}
N 2220 1870 2220 1900 {lab=A3}
N 2220 1960 2220 2000 {lab=A3_N}
N 2460 1870 2780 1870 {lab=A3}
N 2780 1810 2780 1870 {lab=A3}
N 2780 1870 2780 1930 {lab=A3}
N 2820 1840 2820 1870 {lab=G3}
N 2820 1870 2820 1900 {lab=G3}
N 2820 1870 2860 1870 {lab=G3}
N 620 2330 620 2370 {lab=Y2_P1}
N 620 2430 620 2470 {lab=Y2_P2}
N 620 2530 620 2560 {lab=Y2}
N 620 2560 620 2590 {lab=Y2}
N 860 2560 860 2590 {lab=Y2}
N 620 2560 860 2560 {lab=Y2}
N 1100 2560 1100 2590 {lab=Y2}
N 860 2560 1100 2560 {lab=Y2}
N 1100 2560 1380 2560 {lab=Y2}
N 1380 2500 1380 2560 {lab=Y2}
N 1380 2560 1380 2620 {lab=Y2}
N 1420 2530 1420 2560 {lab=Y2B}
N 1420 2560 1420 2590 {lab=Y2B}
N 1420 2560 1780 2560 {lab=Y2B}
N 1780 2500 1780 2560 {lab=Y2B}
N 1780 2560 1780 2620 {lab=Y2B}
N 1820 2530 1820 2560 {lab=G2}
N 1820 2560 1820 2590 {lab=G2}
N 1820 2560 1860 2560 {lab=G2}
N 2220 2530 2220 2550 {lab=A1}
N 2460 2530 2460 2550 {lab=A1}
N 2220 2550 2460 2550 {lab=A1}
N 2220 2550 2220 2580 {lab=A1}
N 2220 2640 2220 2680 {lab=A1_N}
N 2460 2550 2780 2550 {lab=A1}
N 2780 2490 2780 2550 {lab=A1}
N 2780 2550 2780 2610 {lab=A1}
N 2820 2520 2820 2550 {lab=A1B}
N 2820 2550 2820 2580 {lab=A1B}
N 2820 2550 3180 2550 {lab=A1B}
N 3180 2490 3180 2550 {lab=A1B}
N 3180 2550 3180 2610 {lab=A1B}
N 3220 2520 3220 2550 {lab=G1B}
N 3220 2550 3220 2580 {lab=G1B}
N 3220 2550 3260 2550 {lab=G1B}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=VIN}
C {iopin.sym} -200 -130 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 60 0 0 {name=p3 lab=CLK}
C {ipin.sym} 870 150 0 0 {name=p4 lab=COMP}
C {ipin.sym} 40 800 0 0 {name=p5 lab=PBIAS}
C {opin.sym} 3260 2550 0 0 {name=p6 lab=G1B}
C {opin.sym} 1860 2560 0 0 {name=p7 lab=G2}
C {opin.sym} 2860 1870 0 0 {name=p8 lab=G3}
C {opin.sym} 1860 1880 0 0 {name=p9 lab=G4}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=CLKB_P}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 120 0 0 {name=M2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l3 lab=VSS}
C {gnd.sym} 120 150 0 0 {name=l4 lab=VSS global=false}
C {lab_wire.sym} 300 60 0 1 {name=l5 lab=CLKB}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=M3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 1 {name=l6 lab=VIN}
C {vdd.sym} 480 -30 0 0 {name=l7 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 120 0 0 {name=M4 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 120 0 1 {name=l8 lab=VSS}
C {gnd.sym} 480 150 0 0 {name=l9 lab=VSS global=false}
C {lab_pin.sym} 520 60 0 1 {name=l10 lab=CLKI}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l11 lab=VIN}
C {vdd.sym} 1020 -30 0 0 {name=l12 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=M6 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 1 {name=l13 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M7 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M8 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 1 {name=l15 lab=VSS}
C {gnd.sym} 1020 330 0 0 {name=l16 lab=VSS global=false}
C {lab_pin.sym} 980 100 0 0 {name=l17 lab=CLKI}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=CLKB}
C {lab_wire.sym} 1020 55 0 1 {name=l19 lab=MB_P1}
C {lab_wire.sym} 1020 255 0 1 {name=l20 lab=MB_N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l21 lab=VIN}
C {vdd.sym} 1320 -30 0 0 {name=l22 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=M10 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l23 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M11 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=M12 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 300 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=M13 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 400 0 1 {name=l26 lab=VSS}
C {gnd.sym} 1320 430 0 0 {name=l27 lab=VSS global=false}
C {lab_pin.sym} 1280 0 0 0 {name=l28 lab=M}
C {lab_pin.sym} 1280 100 0 0 {name=l29 lab=CLKB}
C {lab_pin.sym} 1280 200 0 0 {name=l30 lab=CLKI}
C {lab_pin.sym} 1280 300 0 0 {name=l31 lab=M}
C {lab_pin.sym} 1280 400 0 0 {name=l32 lab=DONEB}
C {lab_wire.sym} 1320 55 0 1 {name=l33 lab=MB_P2}
C {lab_wire.sym} 1320 255 0 1 {name=l34 lab=MB_N2}
C {lab_wire.sym} 1320 355 0 1 {name=l35 lab=MB_N3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 100 0 1 {name=l36 lab=VIN}
C {vdd.sym} 1620 70 0 0 {name=l37 lab=VIN global=false}
C {lab_pin.sym} 1580 100 0 0 {name=l38 lab=DONEB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 90 0 0 {name=M15 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 90 0 1 {name=l39 lab=VIN}
C {vdd.sym} 2160 60 0 0 {name=l40 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 210 0 0 {name=M16 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 210 0 1 {name=l41 lab=VSS}
C {gnd.sym} 2160 240 0 0 {name=l42 lab=VSS global=false}
C {lab_pin.sym} 2200 150 0 1 {name=l43 lab=M}
C {sg13g2_pr/cap_cmim.sym} 1840 120 0 0 {name=C1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {vdd.sym} 1840 90 0 0 {name=l44 lab=VIN global=false}
C {lab_wire.sym} 1450 150 0 1 {name=l45 lab=MB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 0 0 1 {name=l46 lab=VIN}
C {vdd.sym} 2520 -30 0 0 {name=l47 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 0 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 0 0 1 {name=l48 lab=VIN}
C {vdd.sym} 2760 -30 0 0 {name=l49 lab=VIN global=false}
C {lab_pin.sym} 2480 0 0 0 {name=l50 lab=M}
C {lab_pin.sym} 2720 0 0 0 {name=l51 lab=CLKI}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 110 0 0 {name=M19 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 110 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 210 0 0 {name=M20 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 210 0 1 {name=l53 lab=VSS}
C {gnd.sym} 2520 240 0 0 {name=l54 lab=VSS global=false}
C {lab_pin.sym} 2480 110 0 0 {name=l55 lab=M}
C {lab_pin.sym} 2480 210 0 0 {name=l56 lab=CLKI}
C {lab_wire.sym} 2520 165 0 1 {name=l57 lab=P1B_N}
C {lab_wire.sym} 2900 50 0 1 {name=l58 lab=P1B}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 -10 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -10 0 1 {name=l59 lab=VIN}
C {vdd.sym} 3080 -40 0 0 {name=l60 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 110 0 0 {name=M22 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 110 0 1 {name=l61 lab=VSS}
C {gnd.sym} 3080 140 0 0 {name=l62 lab=VSS global=false}
C {lab_pin.sym} 3120 50 0 1 {name=l63 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 800 0 1 {name=l64 lab=VIN}
C {vdd.sym} 720 770 0 0 {name=l65 lab=VIN global=false}
C {lab_pin.sym} 680 800 0 0 {name=l66 lab=P1}
C {sg13g2_pr/cap_cmim.sym} 1060 930 0 0 {name=C2 model=cap_cmim w=2.95e-6 l=2.95e-6 m=1 spiceprefix=X}
C {gnd.sym} 1060 960 0 0 {name=l67 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=M24 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 800 0 1 {name=l68 lab=VIN}
C {vdd.sym} 120 770 0 0 {name=l69 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 900 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 900 0 1 {name=l70 lab=VIN}
C {lab_pin.sym} 80 900 0 0 {name=l71 lab=P1B}
C {lab_wire.sym} 120 855 0 1 {name=l72 lab=NB_P}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=M26 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1000 0 1 {name=l73 lab=VSS}
C {gnd.sym} 120 1030 0 0 {name=l74 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1000 0 0 {name=M27 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 1 {name=l75 lab=VSS}
C {gnd.sym} 380 1030 0 0 {name=l76 lab=VSS global=false}
C {lab_pin.sym} 340 1000 0 0 {name=l77 lab=P1B}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1000 0 0 {name=M28 l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1000 0 1 {name=l78 lab=VSS}
C {gnd.sym} 720 1030 0 0 {name=l79 lab=VSS global=false}
C {lab_wire.sym} 560 950 0 1 {name=l80 lab=NB}
C {lab_wire.sym} 900 900 0 1 {name=l81 lab=TC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=M29 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1000 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1480 1000 0 0 {name=l83 lab=TC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1100 0 0 {name=M30 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1100 0 1 {name=l84 lab=TS}
C {lab_wire.sym} 1520 1055 0 1 {name=l85 lab=TS}
C {gnd.sym} 1480 1130 0 0 {name=l86 lab=VSS global=false}
C {gnd.sym} 1520 1130 0 0 {name=l87 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=M31 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 800 0 1 {name=l88 lab=VIN}
C {vdd.sym} 1520 770 0 0 {name=l89 lab=VIN global=false}
C {lab_pin.sym} 1480 800 0 0 {name=l90 lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=M32 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 900 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 1480 900 0 0 {name=l92 lab=P1B}
C {lab_wire.sym} 1520 855 0 1 {name=l93 lab=X_P}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=M33 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1000 0 1 {name=l94 lab=VSS}
C {gnd.sym} 1820 1030 0 0 {name=l95 lab=VSS global=false}
C {lab_pin.sym} 1780 1000 0 0 {name=l96 lab=P1B}
C {lab_wire.sym} 1950 950 0 1 {name=l97 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=M34 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1000 0 1 {name=l98 lab=VSS}
C {gnd.sym} 2120 1030 0 0 {name=l99 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=M35 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 800 0 1 {name=l100 lab=VIN}
C {vdd.sym} 2120 770 0 0 {name=l101 lab=VIN global=false}
C {lab_pin.sym} 2080 800 0 0 {name=l102 lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=M36 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 900 0 1 {name=l103 lab=VIN}
C {lab_pin.sym} 2080 900 0 0 {name=l104 lab=P1B}
C {lab_wire.sym} 2120 855 0 1 {name=l105 lab=DONEB_P}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=M37 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 900 0 1 {name=l106 lab=VIN}
C {vdd.sym} 2420 870 0 0 {name=l107 lab=VIN global=false}
C {lab_pin.sym} 2380 900 0 0 {name=l108 lab=P1}
C {lab_wire.sym} 2560 950 0 1 {name=l109 lab=DONEB}
C {sg13g2_pr/cap_cmim.sym} 2700 980 0 0 {name=C3 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {gnd.sym} 2700 1010 0 0 {name=l110 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1560 0 0 {name=M38 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1560 0 1 {name=l111 lab=VIN}
C {vdd.sym} 120 1530 0 0 {name=l112 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1680 0 0 {name=M39 l=1.0u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1680 0 1 {name=l113 lab=VSS}
C {gnd.sym} 120 1710 0 0 {name=l114 lab=VSS global=false}
C {lab_pin.sym} 40 1620 0 0 {name=l115 lab=G1B}
C {lab_wire.sym} 400 1620 0 1 {name=l116 lab=G1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1620 0 0 {name=M40 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l117 lab=VIN}
C {vdd.sym} 620 1590 0 0 {name=l118 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1720 0 0 {name=M41 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l119 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1820 0 0 {name=M42 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1820 0 1 {name=l120 lab=VIN}
C {lab_pin.sym} 580 1720 0 0 {name=l121 lab=G2}
C {lab_pin.sym} 580 1820 0 0 {name=l122 lab=P1}
C {lab_wire.sym} 620 1675 0 1 {name=l123 lab=Y4_P1}
C {lab_wire.sym} 620 1775 0 1 {name=l124 lab=Y4_P2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1940 0 0 {name=M43 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1940 0 1 {name=l125 lab=VSS}
C {gnd.sym} 620 1970 0 0 {name=l126 lab=VSS global=false}
C {lab_pin.sym} 580 1940 0 0 {name=l127 lab=P1}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1940 0 0 {name=M44 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1940 0 1 {name=l128 lab=VSS}
C {gnd.sym} 860 1970 0 0 {name=l129 lab=VSS global=false}
C {lab_pin.sym} 820 1940 0 0 {name=l130 lab=G2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1940 0 0 {name=M45 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1940 0 1 {name=l131 lab=VSS}
C {gnd.sym} 1100 1970 0 0 {name=l132 lab=VSS global=false}
C {lab_pin.sym} 1060 1940 0 0 {name=l133 lab=G1}
C {lab_wire.sym} 1250 1880 0 1 {name=l134 lab=Y4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1820 0 0 {name=M46 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1820 0 1 {name=l135 lab=VIN}
C {vdd.sym} 1420 1790 0 0 {name=l136 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1940 0 0 {name=M47 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1940 0 1 {name=l137 lab=VSS}
C {gnd.sym} 1420 1970 0 0 {name=l138 lab=VSS global=false}
C {lab_wire.sym} 1600 1880 0 1 {name=l139 lab=Y4B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1820 0 0 {name=M48 l=0.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1820 0 1 {name=l140 lab=VIN}
C {vdd.sym} 1820 1790 0 0 {name=l141 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1940 0 0 {name=M49 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1940 0 1 {name=l142 lab=VSS}
C {gnd.sym} 1820 1970 0 0 {name=l143 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1820 0 0 {name=M50 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1820 0 1 {name=l144 lab=VIN}
C {vdd.sym} 2220 1790 0 0 {name=l145 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 1820 0 0 {name=M51 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 1820 0 1 {name=l146 lab=VIN}
C {vdd.sym} 2460 1790 0 0 {name=l147 lab=VIN global=false}
C {lab_pin.sym} 2180 1820 0 0 {name=l148 lab=Y4}
C {lab_pin.sym} 2420 1820 0 0 {name=l149 lab=G4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1930 0 0 {name=M52 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1930 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2030 0 0 {name=M53 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2030 0 1 {name=l151 lab=VSS}
C {gnd.sym} 2220 2060 0 0 {name=l152 lab=VSS global=false}
C {lab_pin.sym} 2180 1930 0 0 {name=l153 lab=Y4}
C {lab_pin.sym} 2180 2030 0 0 {name=l154 lab=G4}
C {lab_wire.sym} 2220 1985 0 1 {name=l155 lab=A3_N}
C {lab_wire.sym} 2600 1870 0 1 {name=l156 lab=A3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1810 0 0 {name=M54 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1810 0 1 {name=l157 lab=VIN}
C {vdd.sym} 2820 1780 0 0 {name=l158 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1930 0 0 {name=M55 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1930 0 1 {name=l159 lab=VSS}
C {gnd.sym} 2820 1960 0 0 {name=l160 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2300 0 0 {name=M56 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2300 0 1 {name=l161 lab=VIN}
C {vdd.sym} 620 2270 0 0 {name=l162 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2400 0 0 {name=M57 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2400 0 1 {name=l163 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2500 0 0 {name=M58 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2500 0 1 {name=l164 lab=VIN}
C {lab_pin.sym} 580 2300 0 0 {name=l165 lab=G4}
C {lab_pin.sym} 580 2400 0 0 {name=l166 lab=G3}
C {lab_pin.sym} 580 2500 0 0 {name=l167 lab=P1B}
C {lab_wire.sym} 620 2355 0 1 {name=l168 lab=Y2_P1}
C {lab_wire.sym} 620 2455 0 1 {name=l169 lab=Y2_P2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2620 0 0 {name=M59 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2620 0 1 {name=l170 lab=VSS}
C {gnd.sym} 620 2650 0 0 {name=l171 lab=VSS global=false}
C {lab_pin.sym} 580 2620 0 0 {name=l172 lab=P1B}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2620 0 0 {name=M60 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2620 0 1 {name=l173 lab=VSS}
C {gnd.sym} 860 2650 0 0 {name=l174 lab=VSS global=false}
C {lab_pin.sym} 820 2620 0 0 {name=l175 lab=G3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2620 0 0 {name=M61 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2620 0 1 {name=l176 lab=VSS}
C {gnd.sym} 1100 2650 0 0 {name=l177 lab=VSS global=false}
C {lab_pin.sym} 1060 2620 0 0 {name=l178 lab=G4}
C {lab_wire.sym} 1250 2560 0 1 {name=l179 lab=Y2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2500 0 0 {name=M62 l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2500 0 1 {name=l180 lab=VIN}
C {vdd.sym} 1420 2470 0 0 {name=l181 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2620 0 0 {name=M63 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2620 0 1 {name=l182 lab=VSS}
C {gnd.sym} 1420 2650 0 0 {name=l183 lab=VSS global=false}
C {lab_wire.sym} 1600 2560 0 1 {name=l184 lab=Y2B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2500 0 0 {name=M64 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2500 0 1 {name=l185 lab=VIN}
C {vdd.sym} 1820 2470 0 0 {name=l186 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2620 0 0 {name=M65 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2620 0 1 {name=l187 lab=VSS}
C {gnd.sym} 1820 2650 0 0 {name=l188 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2500 0 0 {name=M66 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2500 0 1 {name=l189 lab=VIN}
C {vdd.sym} 2220 2470 0 0 {name=l190 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2500 0 0 {name=M67 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 2500 0 1 {name=l191 lab=VIN}
C {vdd.sym} 2460 2470 0 0 {name=l192 lab=VIN global=false}
C {lab_pin.sym} 2180 2500 0 0 {name=l193 lab=Y2}
C {lab_pin.sym} 2420 2500 0 0 {name=l194 lab=G2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2610 0 0 {name=M68 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2610 0 1 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 2710 0 0 {name=M69 l=1.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2710 0 1 {name=l196 lab=VSS}
C {gnd.sym} 2220 2740 0 0 {name=l197 lab=VSS global=false}
C {lab_pin.sym} 2180 2610 0 0 {name=l198 lab=Y2}
C {lab_pin.sym} 2180 2710 0 0 {name=l199 lab=G2}
C {lab_wire.sym} 2220 2665 0 1 {name=l200 lab=A1_N}
C {lab_wire.sym} 2600 2550 0 1 {name=l201 lab=A1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2490 0 0 {name=M70 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2490 0 1 {name=l202 lab=VIN}
C {vdd.sym} 2820 2460 0 0 {name=l203 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2610 0 0 {name=M71 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2610 0 1 {name=l204 lab=VSS}
C {gnd.sym} 2820 2640 0 0 {name=l205 lab=VSS global=false}
C {lab_wire.sym} 3000 2550 0 1 {name=l206 lab=A1B}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 2490 0 0 {name=M72 l=0.5u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2490 0 1 {name=l207 lab=VIN}
C {vdd.sym} 3220 2460 0 0 {name=l208 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 2610 0 0 {name=M73 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2610 0 1 {name=l209 lab=VSS}
C {gnd.sym} 3220 2640 0 0 {name=l210 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 60 3010 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 60 2980 0 0 {name=l211 lab=CLKB}
C {gnd.sym} 60 3040 0 0 {name=l212 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 360 3010 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 2980 0 0 {name=l213 lab=CLKI}
C {gnd.sym} 360 3040 0 0 {name=l214 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 660 3010 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 2980 0 0 {name=l215 lab=P1}
C {gnd.sym} 660 3040 0 0 {name=l216 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 960 3010 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 2980 0 0 {name=l217 lab=P1B}
C {gnd.sym} 960 3040 0 0 {name=l218 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1260 3010 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 2980 0 0 {name=l219 lab=TC}
C {gnd.sym} 1260 3040 0 0 {name=l220 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1560 3010 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 2980 0 0 {name=l221 lab=DONEB}
C {gnd.sym} 1560 3040 0 0 {name=l222 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 1860 3010 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1860 2980 0 0 {name=l223 lab=X}
C {gnd.sym} 1860 3040 0 0 {name=l224 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 340 0 0 {name=M74 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 340 0 0 {name=l232 lab=COMP}
C {lab_pin.sym} 480 340 0 1 {name=l233 lab=VIN}
C {vdd.sym} 480 310 0 0 {name=l234 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 440 0 0 {name=M75 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 440 0 0 {name=l235 lab=M}
C {lab_pin.sym} 480 440 0 1 {name=l236 lab=VIN}
C {lab_wire.sym} 480 390 0 1 {name=l237 lab=ENB_P}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 560 0 0 {name=M76 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 560 0 0 {name=l238 lab=COMP}
C {lab_pin.sym} 480 560 0 1 {name=l239 lab=VSS}
C {gnd.sym} 480 590 0 0 {name=l240 lab=VSS global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 560 0 0 {name=M77 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 560 0 0 {name=l241 lab=M}
C {lab_pin.sym} 720 560 0 1 {name=l242 lab=VSS}
C {gnd.sym} 720 590 0 0 {name=l243 lab=VSS global=false}
C {lab_pin.sym} 780 500 0 1 {name=l244 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=M78 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 0 {name=l245 lab=ENB}
C {lab_pin.sym} 120 -60 0 1 {name=l246 lab=VIN}
C {vdd.sym} 120 -90 0 0 {name=l247 lab=VIN global=false}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 220 0 0 {name=M79 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 220 0 0 {name=l248 lab=ENB}
C {lab_pin.sym} 120 220 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 120 190 0 1 {name=l250 lab=CLKB}
C {gnd.sym} 120 250 0 0 {name=l251 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 2160 3010 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 2980 0 0 {name=l259 lab=ENB}
C {gnd.sym} 2160 3040 0 0 {name=l260 lab=VSS global=false}
C {sg13g2_pr/cap_cpara.sym} 2460 3010 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2460 2980 0 0 {name=l261 lab=CLKB_P}
C {gnd.sym} 2460 3040 0 0 {name=l262 lab=VSS global=false}
