import sys
out = []
lab = [0]
inst = {'M': 0, 'C': 0, 'R': 0}
def L(x, y, net):
    lab[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{lab[0]} lab={net}}}")

col = [0, 0]  # x, y cursor
def place():
    x, y = col
    col[0] += 160
    if col[0] > 3000:
        col[0] = 0; col[1] += 200
    return x, y
def newrow(title=None):
    if col[0] != 0:
        col[0] = 0; col[1] += 200
    if title:
        out.append(f"T {{{title}}} -40 {col[1]-110} 0 0 0.3 0.3 {{}}")

def nmos(d, g, s, w, l, ng=1, b='VSS', c=None):
    x, y = place(); inst['M'] += 1
    c = c or 'minimum'
    cm = f'\ncomment="{c}"' if c else ''
    out.append(f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 {{name=M{inst['M']} l={l}u w={w}u ng={ng} m=1 model=sg13_hv_nmos spiceprefix=X{cm}}}")
    L(x+20, y-30, d); L(x-20, y, g); L(x+20, y+30, s); L(x+20, y, b)
def pmos(d, g, s, w, l, ng=1, b='VIN', c=None):
    x, y = place(); inst['M'] += 1
    c = c or 'minimum'
    cm = f'\ncomment="{c}"' if c else ''
    out.append(f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x} {y} 0 0 {{name=M{inst['M']} l={l}u w={w}u ng={ng} m=1 model=sg13_hv_pmos spiceprefix=X{cm}}}")
    L(x+20, y-30, s); L(x-20, y, g); L(x+20, y+30, d); L(x+20, y, b)
def cmim(a, b, w, l, c=None):
    x, y = place(); inst['C'] += 1
    cm = f'\ncomment="{c}"' if c else ''
    out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name=C{inst['C']} model=cap_cmim w={w}e-6 l={l}e-6 m=1 spiceprefix=X{cm}}}")
    L(x, y-30, a); L(x, y+30, b)
def cpara(a, val, c=None):
    x, y = place(); inst['C'] += 1
    cm = f'\ncomment="{c}"' if c else ''
    out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name=C{inst['C']} model=cparasitic C={val} spiceprefix=X{cm}}}")
    L(x, y-30, a); L(x, y+30, 'VSS')

# logic primitives, NMOS l=0.6, PMOS l=0.5
NW, NL, PW, PL = 0.3, 0.6, 0.3, 0.5
def inv(a, y, wn=NW, wp=PW, ln=NL, lp=PL, cn=None, cp=None):
    pmos(y, a, 'VIN', wp, lp, c=cp); nmos(y, a, 'VSS', wn, ln, c=cn)
def nand2(a, b, y, wn=NW, wp=PW, ln=NL, lp=PL, cn=None):
    pmos(y, a, 'VIN', wp, lp); pmos(y, b, 'VIN', wp, lp)
    nmos(y, a, f'{y}_N', wn, ln, c=cn); nmos(f'{y}_N', b, 'VSS', wn, ln, c=cn)
def nor3(a, b, c, y, wn=NW, wp=PW, ln=NL, lp=PL, cp=None):
    pmos(f'{y}_P1', c, 'VIN', wp, lp, c=cp); pmos(f'{y}_P2', b, f'{y}_P1', wp, lp, c=cp); pmos(y, a, f'{y}_P2', wp, lp, c=cp)
    nmos(y, a, 'VSS', wn, ln); nmos(y, b, 'VSS', wn, ln); nmos(y, c, 'VSS', wn, ln)

P = dict(
 k_sink=4, ns_w=0.6, nd_w=0.3, n_l=2, ct_w=2.95, k_x=4, k_y=2,
 diode=1, g4_wn=0.3, g2_wn=0.3, nand_ln=1.2, nor_lp=3, inv_ln=1.5,
)
for a in sys.argv[2:]:
    k, v = a.split('='); P[k] = float(v)

out.append("v {xschem version=3.4.5 file_version=1.2 generator=\"tools/phase_gen_sch.py, do not edit\"}\nG {}\nK {}\nV {}\nS {}\nE {}")
out.append("C {iopin.sym} -300 -400 0 0 {name=p1 lab=VIN}")
out.append("C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}")
out.append("C {ipin.sym} -300 -340 0 0 {name=p3 lab=CLK}")
out.append("C {ipin.sym} -300 -310 0 0 {name=p4 lab=COMP}")
out.append("C {ipin.sym} -300 -280 0 0 {name=p5 lab=PBIAS}")
out.append("C {opin.sym} -300 -250 0 0 {name=p6 lab=G1B}")
out.append("C {opin.sym} -300 -220 0 0 {name=p7 lab=G2}")
out.append("C {opin.sym} -300 -190 0 0 {name=p8 lab=G3}")
out.append("C {opin.sym} -300 -160 0 0 {name=p9 lab=G4}")

newrow("REQUEST LATCH")
inv('CLK', 'CLKB', cn='minimum, CLKB is most of the idle charge', cp='minimum, CLKB is most of the idle charge')
inv('CLKB', 'CLKI', cn='buffers CLK, whose 1 kohm source must see one gate only', cp='buffers CLK, whose 1 kohm source must see one gate only')
pmos('MB_P1', 'COMP', 'VIN', PW, PL); pmos('MB', 'CLKI', 'MB_P1', PW, PL)
nmos('MB', 'CLKB', 'MB_N1', NW, NL); nmos('MB_N1', 'COMP', 'VSS', NW, NL)
pmos('MB_P2', 'M', 'VIN', PW, PL); pmos('MB', 'CLKB', 'MB_P2', PW, PL)
nmos('MB', 'CLKI', 'MB_N2', NW, NL); nmos('MB_N2', 'M', 'MB_N3', NW, NL); nmos('MB_N3', 'DONEB', 'VSS', NW, 4, c='long, the keeper fights the clearing PMOS while DONEB falls slowly')
pmos('MB', 'DONEB', 'VIN', PW, PL, c='timer clears the request')
inv('MB', 'M')
cmim('VIN', 'MB', 2, 2, c='6 fF, powers up with no request')

newrow("PHASE 1 REQUEST")
nand2('M', 'CLKI', 'P1B')
inv('P1B', 'P1')

newrow("PHASE 1 TIMER")
pmos('TC', 'P1', 'VIN', PW, PL, c='minimum, TC has the whole rest time to recharge')
cmim('TC', 'VSS', P['ct_w'], P['ct_w'], c='13 fF plus about 4 fF of gates and junctions, sets about 120 ns, centred in 80 to 150 ns over the corners of the real bias')
pmos('NB_P', 'PBIAS', 'VIN', P['k_sink'], 4, c=f"{int(P['k_sink'])} IB, drawn only in phase 1")
pmos('NB', 'P1B', 'NB_P', PW, PL)
nmos('NB', 'NB', 'VSS', P['nd_w'], P['n_l'], c='long, matches the ramp sink')
nmos('NB', 'P1B', 'VSS', NW, NL)
nmos('TC', 'NB', 'VSS', P['ns_w'], P['n_l'], c='twice the diode, 8 IB of ramp current')
if P['diode']:
    nmos('X', 'TC', 'TS', NW, NL, c='minimum, trips near Vtn plus Vtp')
    pmos('VSS', 'VSS', 'TS', PW, PL, b='TS', c='one Vtp under the trip, so the ramp height follows the corner like IB')
else:
    nmos('X', 'TC', 'VSS', NW, NL)
pmos('X_P', 'PBIAS', 'VIN', P['k_x'], 4, c='4 IB, starves the gate on the slow ramp')
pmos('X', 'P1B', 'X_P', PW, PL)
nmos('X', 'P1B', 'VSS', NW, NL)
nmos('DONEB', 'X', 'VSS', NW, 2, c='long, stays off at the low level of X (one Vtp)')
pmos('DONEB_P', 'PBIAS', 'VIN', P['k_y'], 4, c='2 IB, holds DONEB against leakage')
pmos('DONEB', 'P1B', 'DONEB_P', PW, PL)
pmos('DONEB', 'P1', 'VIN', PW, PL)
# No snap device on X: ngspice stopped with a NaN at the regenerative edge of X and DONEB.
cmim('DONEB', 'VSS', 2, 2, c='6 fF, keeps the edge of DONEB smooth')

newrow("NON-OVERLAP, PHASE 2 GATES")
inv('G1B', 'G1', wn=0.3, ln=1.0, wp=0.6, cn='weak, high threshold, so S1 is off before S4 closes', cp='strong, high threshold')
nor3('P1', 'G2', 'G1', 'Y4', lp=P['nor_lp'], cp='long, sets the dead time')
inv('Y4', 'Y4B', wn=0.3, wp=0.5, ln=P['inv_ln'], cn='long, limits crowbar on the slow NOR edge', cp='turns S4 off fast')
inv('Y4B', 'G4', wn=P['g4_wn'], wp=0.8, cn='small, S4 turn-off is sensed and limits crowbar', cp='S4 gate 30 fF plus route in about 1 ns')
nand2('Y4', 'G4', 'A3', ln=P['nand_ln'], cn='long, S4 ahead of S3 by about 1 ns')
inv('A3', 'G3', wn=0.3, wp=0.6, cn='S3 gate 15 fF plus route', cp='S3 gate 15 fF plus route')

newrow("NON-OVERLAP, PHASE 1 GATES")
nor3('P1B', 'G3', 'G4', 'Y2', lp=P['nor_lp'], cp='long, sets the dead time')
inv('Y2', 'Y2B', wn=0.3, wp=0.4, ln=P['inv_ln'], cn='long, limits crowbar on the slow NOR edge', cp='turns S2 off fast')
inv('Y2B', 'G2', wn=P['g2_wn'], wp=0.6, cn='small, S2 turn-off is sensed and limits crowbar', cp='S2 gate 20 fF plus route in about 1 ns')
nand2('Y2', 'G2', 'A1', ln=P['nand_ln'], cn='long, S2 ahead of S1 by about 1 ns')
inv('A1', 'A1B', wn=0.3, wp=0.6, cp='fan-out of about four')
inv('A1B', 'G1B', wn=0.5, wp=1.0, cn='S1 gate 30 fF plus route in about 1 ns', cp='S1 gate 30 fF plus route in about 1 ns')

newrow("WIRE ESTIMATES")
cpara('CLKB', '2f', c='latch clock'); cpara('CLKI', '2f', c='latch clock'); cpara('P1', '3f', c='timer and both sides'); cpara('P1B', '3f', c='timer and both sides'); cpara('TC', '1f', c='short'); cpara('DONEB', '2f', c='back to the latch'); cpara('X', '2f', c='timer sense node')

open(sys.argv[1], 'w').write('\n'.join(out) + '\n')
