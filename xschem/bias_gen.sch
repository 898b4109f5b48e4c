v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MASTER} -160 -90 0 0 0.4 0.4 {}
T {copy of M2} 40 61 0 1 0.2 0.2 {}
T {PMOS reference of the NCAS leg} 620 61 0 0 0.2 0.2 {}
T {weak inversion} 40 191 0 1 0.2 0.2 {}
T {K = 8 against M3} 620 191 0 0 0.2 0.2 {}
T {four segments, I R near
VT ln 8, about 22 nA a branch} 600 405 0 0 0.2 0.2 {}
T {START-UP} 1000 -90 0 0 0.4 0.4 {}
T {pulls PREF low while
the master is off} 1170 285 0 1 0.2 0.2 {}
T {lifts STARTUP with
a fast VIN ramp} 1460 185 0 1 0.2 0.2 {}
T {clears STARTUP once the
master runs} 1630 465 0 0 0.2 0.2 {}
T {with M33, sets the keeper
source near 0.9 V at tt} 1940 55 0 0 0.2 0.2 {}
T {long, so the drop is large at
a few nA} 1940 175 0 0 0.2 0.2 {}
T {keeper, 1.3 nA at tt and
0.2 to 3.8 nA over the
corners, far below M6.
One device, because series
ones leave floating nodes.} 1940 287 0 0 0.2 0.2 {}
T {PBIAS LEG} -160 710 0 0 0.4 0.4 {}
T {mirror master of every
PBIAS consumer, IB} 40 855 0 1 0.2 0.2 {}
T {5/4 of M3, so 25 nA} 40 1001 0 1 0.2 0.2 {}
T {1.0 pF} 540 861 0 0 0.2 0.2 {}
T {NCAS LEG} 840 710 0 0 0.4 0.4 {}
T {5/4 of M2, so 25 nA} 950 861 0 1 0.2 0.2 {}
T {density of the consumer
cascodes} 950 985 0 1 0.2 0.2 {}
T {eight segments, IB R
sets the 150 mV floor} 1060 1215 0 1 0.2 0.2 {}
T {1.0 pF} 1640 991 0 0 0.2 0.2 {}
T {PRECHARGE TIMER} -160 1530 0 0 0.4 0.4 {}
T {74 fF, 20 nA into M30
on a 10 us ramp} 160 1695 0 1 0.2 0.2 {}
T {clamps RAMP near
one VGS} 70 1905 0 1 0.2 0.2 {}
T {runs the timer once PBIAS
is near its level, then
sits in triode} 650 1663 0 0 0.2 0.2 {}
T {10 x M30, holds the timer
at zero while VIN
rises fast} 650 1899 0 0 0.2 0.2 {}
T {100 fF} 810 2041 0 0 0.2 0.2 {}
T {weak, holds M12
off once the latch
has closed} 930 1669 0 1 0.2 0.2 {}
T {loses to M13 once TIMER is
a threshold below VIN} 1530 1675 0 0 0.2 0.2 {}
T {a few IB} 1560 1911 0 0 0.2 0.2 {}
T {keeps M13 out during
the start-up kick} 1530 2035 0 0 0.2 0.2 {}
T {beats M27 early in the
fall of PRECHARGE} 2000 1675 0 0 0.2 0.2 {}
T {switch only, M27 sets
the current} 2000 1905 0 0 0.2 0.2 {}
T {IB / 2, starves the
inverter against crowbar} 1970 2029 0 0 0.2 0.2 {}
T {holds PRECHARGE_B low
at power-up, so the latch
starts in precharge} 2290 2023 0 0 0.2 0.2 {}
T {latches the end of the
precharge} 2610 1905 0 0 0.2 0.2 {}
T {PBIAS REPLICA} -160 2210 0 0 0.4 0.4 {}
T {Each replica is a 4 x copy of its leg. It holds the rail at its level
until the timer ends, then is cut at both ends.} -160 2255 0 0 0.2 0.2 {}
T {cuts the supply too, so
the drain of M15 stays put} -100 2395 0 1 0.2 0.2 {}
T {4 x M8} -100 2521 0 1 0.2 0.2 {}
T {4 x M7} -100 2651 0 1 0.2 0.2 {}
T {cut at the source, so
the drain of M15 does
not kick NBIAS} -100 2759 0 1 0.2 0.2 {}
T {small, so its charge
moves PBIAS by under
1 mV when it opens} 770 2629 0 0 0.2 0.2 {}
T {NCAS REPLICA} 1000 2210 0 0 0.4 0.4 {}
T {cuts the source, so
the drain of M18 does
not kick PREF} 1070 2389 0 1 0.2 0.2 {}
T {4 x M9} 1070 2521 0 1 0.2 0.2 {}
T {4 x M10} 1070 2651 0 1 0.2 0.2 {}
T {R / 4, two segments
of the floor} 1070 2775 0 1 0.2 0.2 {}
T {opens after M20} 1070 2931 0 1 0.2 0.2 {}
T {small, for little charge
on NCAS when it opens} 1860 2645 0 0 0.2 0.2 {}
N 60 0 200 0 {lab=VIN}
N 200 0 440 0 {lab=VIN}
N 440 0 500 0 {lab=VIN}
N 60 600 200 600 {lab=VSS}
N 200 600 440 600 {lab=VSS}
N 440 600 500 600 {lab=VSS}
N 200 0 200 40 {lab=VIN}
N 200 40 200 70 {lab=VIN}
N 440 0 440 40 {lab=VIN}
N 440 40 440 70 {lab=VIN}
N 240 70 320 70 {lab=PREF}
N 320 70 400 70 {lab=PREF}
N 200 100 200 130 {lab=NBIAS}
N 200 130 200 170 {lab=NBIAS}
N 440 100 440 130 {lab=PREF}
N 440 130 440 170 {lab=PREF}
N 240 200 320 200 {lab=NBIAS}
N 320 200 400 200 {lab=NBIAS}
N 240 130 240 200 {lab=NBIAS}
N 200 130 240 130 {lab=NBIAS}
N 400 70 400 130 {lab=PREF}
N 400 130 440 130 {lab=PREF}
N 90 130 200 130 {lab=NBIAS}
N 440 130 550 130 {lab=PREF}
N 200 200 200 230 {lab=VSS}
N 200 230 200 600 {lab=VSS}
N 440 200 550 200 {lab=VSS}
N 440 320 440 330 {lab=RM1}
N 440 330 440 340 {lab=RM1}
N 440 400 440 410 {lab=RM2}
N 440 410 440 420 {lab=RM2}
N 440 480 440 490 {lab=RM3}
N 440 490 440 500 {lab=RM3}
N 440 230 440 245 {lab=RSRC}
N 440 245 440 260 {lab=RSRC}
N 440 560 440 600 {lab=VSS}
N 1160 0 1780 0 {lab=VIN}
N 1780 0 1860 0 {lab=VIN}
N 1160 600 1300 600 {lab=VSS}
N 1300 600 1500 600 {lab=VSS}
N 1500 600 1860 600 {lab=VSS}
N 1300 190 1300 270 {lab=PREF}
N 1220 190 1300 190 {lab=PREF}
N 1300 300 1300 330 {lab=VSS}
N 1300 330 1300 600 {lab=VSS}
N 1500 140 1500 170 {lab=VIN}
N 1440 140 1500 140 {lab=VIN}
N 1500 230 1500 300 {lab=STARTUP}
N 1500 300 1500 400 {lab=STARTUP}
N 1500 400 1500 450 {lab=STARTUP}
N 1340 300 1460 300 {lab=STARTUP}
N 1460 300 1500 300 {lab=STARTUP}
N 1420 480 1460 480 {lab=NBIAS}
N 1500 480 1500 510 {lab=VSS}
N 1500 510 1500 600 {lab=VSS}
N 1780 0 1780 20 {lab=VIN}
N 1780 20 1780 40 {lab=VIN}
N 1740 20 1740 70 {lab=VIN}
N 1740 20 1780 20 {lab=VIN}
N 1780 70 1890 70 {lab=VSS}
N 1780 100 1780 120 {lab=KEEP_DROP}
N 1780 120 1780 140 {lab=KEEP_DROP}
N 1780 140 1780 160 {lab=KEEP_DROP}
N 1740 140 1740 190 {lab=KEEP_DROP}
N 1740 140 1780 140 {lab=KEEP_DROP}
N 1780 190 1890 190 {lab=VSS}
N 1780 220 1780 255 {lab=KEEP_SRC}
N 1780 255 1780 290 {lab=KEEP_SRC}
N 1780 290 1780 320 {lab=KEEP_SRC}
N 1700 320 1740 320 {lab=VSS}
N 1780 350 1780 400 {lab=STARTUP}
N 1500 400 1780 400 {lab=STARTUP}
N 60 800 200 800 {lab=VIN}
N 200 800 420 800 {lab=VIN}
N 420 800 580 800 {lab=VIN}
N 60 1100 200 1100 {lab=VSS}
N 200 1100 580 1100 {lab=VSS}
N 200 800 200 840 {lab=VIN}
N 200 840 200 870 {lab=VIN}
N 200 900 200 930 {lab=PBIAS}
N 200 930 200 940 {lab=PBIAS}
N 200 940 200 980 {lab=PBIAS}
N 160 870 160 930 {lab=PBIAS}
N 160 930 200 930 {lab=PBIAS}
N 120 1010 160 1010 {lab=NBIAS}
N 200 1010 200 1040 {lab=VSS}
N 200 1040 200 1100 {lab=VSS}
N 420 800 420 840 {lab=VIN}
N 420 900 420 940 {lab=PBIAS}
N 200 940 420 940 {lab=PBIAS}
N 420 940 530 940 {lab=PBIAS}
N 960 800 1100 800 {lab=VIN}
N 1100 800 1640 800 {lab=VIN}
N 960 1460 1300 1460 {lab=VSS}
N 1300 1460 1520 1460 {lab=VSS}
N 1520 1460 1640 1460 {lab=VSS}
N 1100 800 1100 840 {lab=VIN}
N 1100 840 1100 870 {lab=VIN}
N 1020 870 1060 870 {lab=PREF}
N 1100 900 1100 930 {lab=NCAS}
N 1100 930 1100 950 {lab=NCAS}
N 1100 950 1100 970 {lab=NCAS}
N 1060 950 1060 1000 {lab=NCAS}
N 1060 950 1100 950 {lab=NCAS}
N 1100 1000 1210 1000 {lab=VSS}
N 1100 1120 1100 1130 {lab=RF1}
N 1100 1130 1100 1140 {lab=RF1}
N 1100 1200 1100 1210 {lab=RF2}
N 1100 1210 1100 1220 {lab=RF2}
N 1100 1280 1100 1290 {lab=RF3}
N 1100 1290 1100 1300 {lab=RF3}
N 1100 1030 1100 1045 {lab=FLOOR}
N 1100 1045 1100 1060 {lab=FLOOR}
N 1300 1120 1300 1130 {lab=RF5}
N 1300 1130 1300 1140 {lab=RF5}
N 1300 1200 1300 1210 {lab=RF6}
N 1300 1210 1300 1220 {lab=RF6}
N 1300 1280 1300 1290 {lab=RF7}
N 1300 1290 1300 1300 {lab=RF7}
N 1100 1360 1100 1400 {lab=RF4}
N 1100 1400 1160 1400 {lab=RF4}
N 1160 1400 1230 1400 {lab=RF4}
N 1230 1045 1230 1400 {lab=RF4}
N 1230 1045 1300 1045 {lab=RF4}
N 1300 1045 1300 1060 {lab=RF4}
N 1300 1360 1300 1460 {lab=VSS}
N 1100 930 1520 930 {lab=NCAS}
N 1520 930 1520 970 {lab=NCAS}
N 1520 930 1640 930 {lab=NCAS}
N 1520 1030 1520 1460 {lab=VSS}
N 60 1620 200 1620 {lab=VIN}
N 200 1620 520 1620 {lab=VIN}
N 520 1620 1060 1620 {lab=VIN}
N 1060 1620 1400 1620 {lab=VIN}
N 1400 1620 1840 1620 {lab=VIN}
N 1840 1620 2580 1620 {lab=VIN}
N 60 2160 200 2160 {lab=VSS}
N 200 2160 520 2160 {lab=VSS}
N 520 2160 700 2160 {lab=VSS}
N 700 2160 1400 2160 {lab=VSS}
N 1400 2160 1840 2160 {lab=VSS}
N 1840 2160 2180 2160 {lab=VSS}
N 2180 2160 2480 2160 {lab=VSS}
N 2480 2160 2580 2160 {lab=VSS}
N 200 1620 200 1680 {lab=VIN}
N 200 1740 200 1870 {lab=RAMP}
N 200 1870 200 1890 {lab=RAMP}
N 240 1870 240 1920 {lab=RAMP}
N 200 1870 240 1870 {lab=RAMP}
N 200 1920 200 1950 {lab=VSS}
N 200 1950 200 2160 {lab=VSS}
N 520 1620 520 1660 {lab=VIN}
N 520 1660 520 1690 {lab=VIN}
N 440 1690 480 1690 {lab=PBIAS}
N 240 1920 300 1920 {lab=RAMP}
N 300 1920 480 1920 {lab=RAMP}
N 520 1920 520 1950 {lab=VSS}
N 520 1950 520 2160 {lab=VSS}
N 520 1720 520 1800 {lab=TIMER}
N 520 1800 520 1890 {lab=TIMER}
N 700 2080 700 2160 {lab=VSS}
N 1060 1620 1060 1660 {lab=VIN}
N 1060 1660 1060 1690 {lab=VIN}
N 1100 1690 1130 1690 {lab=PRECHARGE}
N 520 1800 580 1800 {lab=TIMER}
N 580 1800 700 1800 {lab=TIMER}
N 700 1800 1060 1800 {lab=TIMER}
N 1060 1800 1320 1800 {lab=TIMER}
N 700 1800 700 2020 {lab=TIMER}
N 1060 1720 1060 1800 {lab=TIMER}
N 1400 1620 1400 1660 {lab=VIN}
N 1400 1660 1400 1690 {lab=VIN}
N 1320 1690 1320 1800 {lab=TIMER}
N 1320 1690 1360 1690 {lab=TIMER}
N 1400 1720 1400 1800 {lab=PRECHARGE}
N 1400 1800 1400 1890 {lab=PRECHARGE}
N 1320 1920 1360 1920 {lab=NBIAS}
N 1400 1920 1510 1920 {lab=VSS}
N 1400 1950 1400 1985 {lab=TRIGGER}
N 1400 1985 1400 2020 {lab=TRIGGER}
N 1330 2050 1360 2050 {lab=TIMER}
N 1400 2050 1400 2080 {lab=VSS}
N 1400 2080 1400 2160 {lab=VSS}
N 1840 1620 1840 1660 {lab=VIN}
N 1840 1660 1840 1690 {lab=VIN}
N 1400 1800 1500 1800 {lab=PRECHARGE}
N 1500 1800 1800 1800 {lab=PRECHARGE}
N 1800 1690 1800 1800 {lab=PRECHARGE}
N 1800 1800 1800 1920 {lab=PRECHARGE}
N 1840 1920 1950 1920 {lab=VSS}
N 1840 1950 1840 1985 {lab=HOLD}
N 1840 1985 1840 2020 {lab=HOLD}
N 1760 2050 1800 2050 {lab=NBIAS}
N 1840 2050 1840 2080 {lab=VSS}
N 1840 2080 1840 2160 {lab=VSS}
N 1840 1720 1840 1840 {lab=PRECHARGE_B}
N 1840 1840 1840 1890 {lab=PRECHARGE_B}
N 1840 1840 2180 1840 {lab=PRECHARGE_B}
N 2180 1840 2260 1840 {lab=PRECHARGE_B}
N 2260 1840 2440 1840 {lab=PRECHARGE_B}
N 2440 1840 2440 1920 {lab=PRECHARGE_B}
N 2180 1840 2180 2020 {lab=PRECHARGE_B}
N 2180 2080 2180 2160 {lab=VSS}
N 2480 1800 2480 1890 {lab=PRECHARGE}
N 2480 1800 2540 1800 {lab=PRECHARGE}
N 2480 1920 2480 1950 {lab=VSS}
N 2480 1950 2480 2160 {lab=VSS}
N 60 2340 200 2340 {lab=VIN}
N 200 2340 700 2340 {lab=VIN}
N 60 2880 200 2880 {lab=VSS}
N 200 2880 700 2880 {lab=VSS}
N 200 2340 200 2380 {lab=VIN}
N 200 2380 200 2410 {lab=VIN}
N 120 2410 160 2410 {lab=PRECHARGE_B}
N 200 2440 200 2470 {lab=PBIAS_REPLICA_SRC}
N 200 2470 200 2500 {lab=PBIAS_REPLICA_SRC}
N 200 2530 310 2530 {lab=VIN}
N 200 2560 200 2590 {lab=PBIAS_REPLICA}
N 200 2590 200 2630 {lab=PBIAS_REPLICA}
N 160 2530 160 2590 {lab=PBIAS_REPLICA}
N 160 2590 200 2590 {lab=PBIAS_REPLICA}
N 200 2590 300 2590 {lab=PBIAS_REPLICA}
N 300 2590 520 2590 {lab=PBIAS_REPLICA}
N 120 2660 160 2660 {lab=NBIAS}
N 200 2660 310 2660 {lab=VSS}
N 200 2690 200 2720 {lab=PBIAS_BOOST_SRC}
N 200 2720 200 2750 {lab=PBIAS_BOOST_SRC}
N 120 2780 160 2780 {lab=PRECHARGE}
N 200 2780 200 2810 {lab=VSS}
N 200 2810 200 2880 {lab=VSS}
N 520 2590 520 2620 {lab=PBIAS_REPLICA}
N 560 2650 590 2650 {lab=PRECHARGE_B}
N 410 2650 520 2650 {lab=VIN}
N 520 2680 520 2720 {lab=PBIAS}
N 520 2720 620 2720 {lab=PBIAS}
N 1140 2340 1300 2340 {lab=VIN}
N 1300 2340 1760 2340 {lab=VIN}
N 1140 3020 1300 3020 {lab=VSS}
N 1300 3020 1760 3020 {lab=VSS}
N 1300 2340 1300 2380 {lab=VIN}
N 1300 2380 1300 2410 {lab=VIN}
N 1220 2410 1260 2410 {lab=PRECHARGE_B}
N 1300 2440 1300 2470 {lab=NCAS_REPLICA_SRC}
N 1300 2470 1300 2500 {lab=NCAS_REPLICA_SRC}
N 1220 2530 1260 2530 {lab=PREF}
N 1300 2530 1410 2530 {lab=VIN}
N 1300 2560 1300 2600 {lab=NCAS_REPLICA}
N 1300 2600 1300 2630 {lab=NCAS_REPLICA}
N 1260 2600 1260 2660 {lab=NCAS_REPLICA}
N 1260 2600 1300 2600 {lab=NCAS_REPLICA}
N 1300 2600 1400 2600 {lab=NCAS_REPLICA}
N 1400 2600 1620 2600 {lab=NCAS_REPLICA}
N 1300 2660 1410 2660 {lab=VSS}
N 1300 2780 1300 2790 {lab=RR1}
N 1300 2790 1300 2800 {lab=RR1}
N 1300 2690 1300 2705 {lab=NCAS_REPLICA_FLOOR}
N 1300 2705 1300 2720 {lab=NCAS_REPLICA_FLOOR}
N 1300 2860 1300 2890 {lab=NCAS_REPLICA_CUT}
N 1300 2890 1300 2910 {lab=NCAS_REPLICA_CUT}
N 1220 2940 1260 2940 {lab=PRECHARGE}
N 1300 2940 1300 2970 {lab=VSS}
N 1300 2970 1300 3020 {lab=VSS}
N 1620 2600 1620 2630 {lab=NCAS_REPLICA}
N 1660 2660 1690 2660 {lab=PRECHARGE}
N 1510 2660 1620 2660 {lab=VSS}
N 1620 2690 1620 2730 {lab=NCAS}
N 1620 2730 1720 2730 {lab=NCAS}
C {iopin.sym} -460 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -460 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -460 80 0 0 {name=p3 lab=PBIAS}
C {opin.sym} -460 120 0 0 {name=p4 lab=NCAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 70 0 1 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 70 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 1 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=M4 l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 440 290 0 0 {name=R1 w=0.5u l=230u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 440 370 0 0 {name=R2 w=0.5u l=230u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 440 450 0 0 {name=R3 w=0.5u l=230u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 440 530 0 0 {name=R4 w=0.5u l=230u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 300 0 1 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 200 2 1 {name=C3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 480 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 70 0 0 {name=M32 l=100u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 190 0 0 {name=M33 l=100u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 320 0 0 {name=M34 l=250u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 870 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 1010 0 0 {name=M7 l=4u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 870 2 1 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 870 0 0 {name=M9 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1000 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1100 1090 0 0 {name=R5 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 1170 0 0 {name=R6 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 1250 0 0 {name=R7 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 1330 0 0 {name=R8 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 1090 0 0 {name=R9 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 1170 0 0 {name=R10 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 1250 0 0 {name=R11 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 1330 0 0 {name=R12 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1520 1000 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 1710 2 1 {name=C6 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1920 0 1 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1690 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1920 0 0 {name=M31 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 2050 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1690 0 1 {name=M26 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1690 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1920 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 2050 0 0 {name=M25 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1690 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1920 0 0 {name=M23 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2050 0 0 {name=M27 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2180 2050 0 0 {name=C5 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 1920 0 0 {name=M24 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2410 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2530 0 0 {name=M14 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 2660 0 0 {name=M15 l=4u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 2780 0 0 {name=M16 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 2650 0 1 {name=M21 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2410 0 0 {name=M29 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2530 0 0 {name=M18 l=4u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2660 0 0 {name=M19 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1300 2750 0 0 {name=R13 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1300 2830 0 0 {name=R14 w=0.5u l=255u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2940 0 0 {name=M17 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 2660 0 1 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 0 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} 60 600 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 320 70 0 0 {name=l3 lab=PREF}
C {lab_wire.sym} 320 200 0 0 {name=l4 lab=NBIAS}
C {lab_pin.sym} 90 130 0 0 {name=l5 lab=NBIAS}
C {lab_pin.sym} 550 130 0 1 {name=l6 lab=PREF}
C {lab_pin.sym} 550 200 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} 440 330 0 0 {name=l8 lab=RM1}
C {lab_wire.sym} 440 410 0 0 {name=l9 lab=RM2}
C {lab_wire.sym} 440 490 0 0 {name=l10 lab=RM3}
C {lab_wire.sym} 440 245 0 0 {name=l11 lab=RSRC}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=VIN}
C {lab_pin.sym} 1160 600 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 1220 190 0 0 {name=l14 lab=PREF}
C {lab_pin.sym} 1440 140 0 0 {name=l15 lab=VIN}
C {lab_wire.sym} 1460 300 0 0 {name=l16 lab=STARTUP}
C {lab_pin.sym} 1420 480 0 0 {name=l17 lab=NBIAS}
C {lab_pin.sym} 1890 70 0 1 {name=l18 lab=VSS}
C {lab_wire.sym} 1780 120 0 0 {name=l19 lab=KEEP_DROP}
C {lab_pin.sym} 1890 190 0 1 {name=l20 lab=VSS}
C {lab_wire.sym} 1780 255 0 0 {name=l21 lab=KEEP_SRC}
C {lab_pin.sym} 1700 320 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 60 800 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 60 1100 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 120 1010 0 0 {name=l25 lab=NBIAS}
C {lab_pin.sym} 530 940 0 1 {name=l26 lab=PBIAS}
C {lab_pin.sym} 960 800 0 0 {name=l27 lab=VIN}
C {lab_pin.sym} 960 1460 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1020 870 0 0 {name=l29 lab=PREF}
C {lab_pin.sym} 1210 1000 0 1 {name=l30 lab=VSS}
C {lab_wire.sym} 1100 1130 0 0 {name=l31 lab=RF1}
C {lab_wire.sym} 1100 1210 0 0 {name=l32 lab=RF2}
C {lab_wire.sym} 1100 1290 0 0 {name=l33 lab=RF3}
C {lab_wire.sym} 1100 1045 0 0 {name=l34 lab=FLOOR}
C {lab_wire.sym} 1300 1130 0 0 {name=l35 lab=RF5}
C {lab_wire.sym} 1300 1210 0 0 {name=l36 lab=RF6}
C {lab_wire.sym} 1300 1290 0 0 {name=l37 lab=RF7}
C {lab_wire.sym} 1160 1400 0 0 {name=l38 lab=RF4}
C {lab_pin.sym} 1640 930 0 1 {name=l39 lab=NCAS}
C {lab_pin.sym} 60 1620 0 0 {name=l40 lab=VIN}
C {lab_pin.sym} 60 2160 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 440 1690 0 0 {name=l42 lab=PBIAS}
C {lab_wire.sym} 300 1920 0 0 {name=l43 lab=RAMP}
C {lab_pin.sym} 1130 1690 0 1 {name=l44 lab=PRECHARGE}
C {lab_wire.sym} 580 1800 0 0 {name=l45 lab=TIMER}
C {lab_pin.sym} 1320 1920 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 1510 1920 0 1 {name=l47 lab=VSS}
C {lab_wire.sym} 1400 1985 0 0 {name=l48 lab=TRIGGER}
C {lab_pin.sym} 1330 2050 0 0 {name=l49 lab=TIMER}
C {lab_wire.sym} 1500 1800 0 0 {name=l50 lab=PRECHARGE}
C {lab_pin.sym} 1950 1920 0 1 {name=l51 lab=VSS}
C {lab_wire.sym} 1840 1985 0 0 {name=l52 lab=HOLD}
C {lab_pin.sym} 1760 2050 0 0 {name=l53 lab=NBIAS}
C {lab_wire.sym} 2260 1840 0 0 {name=l54 lab=PRECHARGE_B}
C {lab_pin.sym} 2540 1800 0 1 {name=l55 lab=PRECHARGE}
C {lab_pin.sym} 60 2340 0 0 {name=l56 lab=VIN}
C {lab_pin.sym} 60 2880 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 120 2410 0 0 {name=l58 lab=PRECHARGE_B}
C {lab_wire.sym} 200 2470 0 0 {name=l59 lab=PBIAS_REPLICA_SRC}
C {lab_pin.sym} 310 2530 0 1 {name=l60 lab=VIN}
C {lab_pin.sym} 120 2660 0 0 {name=l61 lab=NBIAS}
C {lab_pin.sym} 310 2660 0 1 {name=l62 lab=VSS}
C {lab_wire.sym} 200 2720 0 0 {name=l63 lab=PBIAS_BOOST_SRC}
C {lab_pin.sym} 120 2780 0 0 {name=l64 lab=PRECHARGE}
C {lab_wire.sym} 300 2590 0 0 {name=l65 lab=PBIAS_REPLICA}
C {lab_pin.sym} 590 2650 0 1 {name=l66 lab=PRECHARGE_B}
C {lab_pin.sym} 410 2650 0 0 {name=l67 lab=VIN}
C {lab_pin.sym} 620 2720 0 1 {name=l68 lab=PBIAS}
C {lab_pin.sym} 1140 2340 0 0 {name=l69 lab=VIN}
C {lab_pin.sym} 1140 3020 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1220 2410 0 0 {name=l71 lab=PRECHARGE_B}
C {lab_wire.sym} 1300 2470 0 0 {name=l72 lab=NCAS_REPLICA_SRC}
C {lab_pin.sym} 1220 2530 0 0 {name=l73 lab=PREF}
C {lab_pin.sym} 1410 2530 0 1 {name=l74 lab=VIN}
C {lab_wire.sym} 1400 2600 0 0 {name=l75 lab=NCAS_REPLICA}
C {lab_pin.sym} 1410 2660 0 1 {name=l76 lab=VSS}
C {lab_wire.sym} 1300 2790 0 0 {name=l77 lab=RR1}
C {lab_wire.sym} 1300 2705 0 0 {name=l78 lab=NCAS_REPLICA_FLOOR}
C {lab_wire.sym} 1300 2890 0 0 {name=l79 lab=NCAS_REPLICA_CUT}
C {lab_pin.sym} 1220 2940 0 0 {name=l80 lab=PRECHARGE}
C {lab_pin.sym} 1690 2660 0 1 {name=l81 lab=PRECHARGE}
C {lab_pin.sym} 1510 2660 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1720 2730 0 1 {name=l83 lab=NCAS}
