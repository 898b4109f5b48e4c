v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @@VIN @@VSS @@VOUT @@CLK @@VREF @@TRIM0 @@TRIM1 @@TRIM2 @@TRIM3 gersc"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 40 -120 40 {}
L 4 -140 70 -120 70 {}
L 4 -140 100 -120 100 {}
L 4 -140 130 -120 130 {}
L 4 120 -100 140 -100 {}
L 4 0 140 0 160 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VIN dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=VOUT dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CLK dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=VREF dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM0 dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=TRIM1 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=TRIM2 dir=in}
B 5 -142.5 127.5 -137.5 132.5 {name=TRIM3 dir=in}
T {@symname} -40 -115 0 0 0.3 0.3 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
T {2:1 SC step-down, 1.10 V} -95 -60 0 0 0.15 0.15 {}
T {VIN} -115 -107 0 0 0.2 0.2 {}
T {CLK} -115 -47 0 0 0.2 0.2 {}
T {VREF} -115 -17 0 0 0.2 0.2 {}
T {TRIM0} -115 33 0 0 0.2 0.2 {}
T {TRIM1} -115 63 0 0 0.2 0.2 {}
T {TRIM2} -115 93 0 0 0.2 0.2 {}
T {TRIM3} -115 123 0 0 0.2 0.2 {}
T {VOUT} 115 -107 0 1 0.2 0.2 {}
T {VSS} 5 115 0 0 0.2 0.2 {}
