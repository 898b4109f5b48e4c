v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gersc.sym} 0 0 0 0 {name=xmacro}
C {lab_pin.sym} -140 -100 0 0 {name=l1 lab=BATTERY}
C {lab_pin.sym} 0 160 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 140 -100 0 1 {name=l3 lab=RAIL}
C {lab_pin.sym} -140 -40 0 0 {name=l4 lab=CLOCK}
C {lab_pin.sym} -140 -10 0 0 {name=l5 lab=REFERENCE}
C {lab_pin.sym} -140 40 0 0 {name=l6 lab=CODE0}
C {lab_pin.sym} -140 70 0 0 {name=l7 lab=CODE1}
C {lab_pin.sym} -140 100 0 0 {name=l8 lab=CODE2}
C {lab_pin.sym} -140 130 0 0 {name=l9 lab=CODE3}
