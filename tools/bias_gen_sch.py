#!/usr/bin/env python3
"""Write xschem/bias_gen.sch from its device list."""
import sys
# device: (kind, name, x, y, pins{pin:net}, params str, comment)
OFF = {
 'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
 'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
 'rhigh': {'P': (0, -30), 'M': (0, 30)},
 'cmim': {'P': (0, -30), 'M': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_hv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_hv_pmos.sym',
       'rhigh': 'sg13g2_pr/rhigh.sym', 'cmim': 'sg13g2_pr/cap_cmim.sym'}

def params(kind, p):
    if kind == 'nmos':
        return f"l={p['l']} w={p['w']} ng={p.get('ng',1)} m=1 model=sg13_hv_nmos spiceprefix=X"
    if kind == 'pmos':
        return f"l={p['l']} w={p['w']} ng={p.get('ng',1)} m=1 model=sg13_hv_pmos spiceprefix=X"
    if kind == 'rhigh':
        return f"w={p['w']} l={p['l']} model=rhigh body=VSS spiceprefix=X b=0 m=1"
    if kind == 'cmim':
        return f"model=cap_cmim w={p['w']} l={p['l']} m=1 spiceprefix=X"

def emit(ports, texts, devices, path):
    out = ["v {xschem version=3.4.5 file_version=1.2 generator=\"tools/bias_gen_sch.py, do not edit\"}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for (t, x, y) in texts:
        out.append(f"T {{{t}}} {x} {y} 0 0 0.3 0.3 {{}}")
    y = -400
    for i, (sym, net) in enumerate(ports):
        out.append(f"C {{{sym}}} -400 {y} 0 0 {{name=p{i+1} lab={net}}}")
        y += 30
    n = 1
    for kind, name, x, y, pins, p, comment in devices:
        attr = f"name={name} " + params(kind, p)
        if comment:
            attr += f'\ncomment="{comment}"'
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attr}}}")
        for pin, net in pins.items():
            dx, dy = OFF[kind][pin]
            out.append(f"C {{lab_pin.sym}} {x+dx} {y+dy} 0 0 {{name=l{n} lab={net}}}")
            n += 1
    open(path, 'w').write("\n".join(out) + "\n")

cfg = dict(rm_seg=4, rm_l='230u', rf_seg=8, rf_l='255u', timer_cap='8u', sense_w='2u', k=4, k_p='4u', k_n25='10u', rr_seg=2)
D = []
def nm(name, x, y, d, g, s, w, l, ng=1, c=None):
    D.append(('nmos', name, x, y, {'D': d, 'G': g, 'S': s, 'B': 'VSS'}, {'w': w, 'l': l, 'ng': ng}, c))
def pm(name, x, y, s, g, d, w, l, ng=1, c=None, b='VIN'):
    D.append(('pmos', name, x, y, {'S': s, 'G': g, 'D': d, 'B': b}, {'w': w, 'l': l, 'ng': ng}, c))
def res(name, x, y, p, m, l, c=None):
    D.append(('rhigh', name, x, y, {'P': p, 'M': m}, {'w': '0.5u', 'l': l}, c))
def cap(name, x, y, p, m, w, l, c=None):
    D.append(('cmim', name, x, y, {'P': p, 'M': m}, {'w': w, 'l': l}, c))
def chain(first, x, y, top, nseg, l, prefix, c, bottom='VSS'):
    for i in range(nseg):
        a = top if i == 0 else f'{prefix}{i}'
        b = bottom if i == nseg - 1 else f'{prefix}{i+1}'
        res(f'R{first+i}', x + 80 * i, y, a, b, l, c if i == 0 else 'series segment')
    return first + nseg

T = []
T.append(('MASTER', 0, -300))
pm('M1', 0, -200, 'VIN', 'PREF', 'NBIAS', '2u', '4u', c='copy of M2')
pm('M2', 200, -200, 'VIN', 'PREF', 'PREF', '2u', '4u', c='PMOS reference of the NCAS leg')
nm('M3', 0, 0, 'NBIAS', 'NBIAS', 'VSS', '2u', '4u', c='weak inversion')
nm('M4', 200, 0, 'PREF', 'NBIAS', 'RSRC', '16u', '4u', ng=8, c='K = 8 against M3')
r = chain(1, 400, 100, 'RSRC', cfg['rm_seg'], cfg['rm_l'], 'RM', 'I R near VT ln 8, about 22 nA a branch')

T.append(('START-UP', 900, -300))
nm('M5', 900, -100, 'PREF', 'STARTUP', 'VSS', '1u', '1u', c='pulls PREF low while the master is off')
nm('M6', 1100, -100, 'STARTUP', 'NBIAS', 'VSS', '2u', '1u', c='clears STARTUP once the master runs')
cap('C3', 1100, -250, 'STARTUP', 'VIN', '7u', '7u', c='lifts STARTUP with a fast VIN ramp')
nm('M32', 1300, -250, 'VIN', 'VIN', 'KEEP_DROP', '0.15u', '100u', c='with M33, sets the keeper source near 0.9 V at tt')
nm('M33', 1300, -100, 'KEEP_DROP', 'KEEP_DROP', 'KEEP_SRC', '0.15u', '100u', c='long, so the drop is large at a few nA')
pm('M34', 1500, -100, 'KEEP_SRC', 'VSS', 'STARTUP', '0.15u', '250u', b='KEEP_SRC',
   c='keeper, 1.3 nA at tt and 0.2 to 3.8 nA over the corners, far below M6; one device, as series ones leave floating nodes')

T.append(('PBIAS LEG', 0, 300))
pm('M8', 0, 400, 'VIN', 'PBIAS', 'PBIAS', '1u', '4u', c='mirror master of every PBIAS consumer, IB')
nm('M7', 0, 500, 'PBIAS', 'NBIAS', 'VSS', '2.5u', '4u', c='5/4 of M3, so 25 nA')
cap('C1', 200, 450, 'PBIAS', 'VIN', '26u', '26u', c='1.0 pF')

T.append(('NCAS LEG', 400, 300))
pm('M9', 400, 400, 'VIN', 'PREF', 'NCAS', '2.5u', '4u', c='5/4 of M2, so 25 nA')
nm('M10', 400, 500, 'NCAS', 'NCAS', 'FLOOR', '1u', '4u', c='density of the consumer cascodes')
cap('C2', 600, 450, 'NCAS', 'VSS', '26u', '26u', c='1.0 pF')
r = chain(r, 400, 650, 'FLOOR', cfg['rf_seg'], cfg['rf_l'], 'RF', 'IB R sets the 150 mV floor')

T.append(('PRECHARGE TIMER', 1000, 150))
pm('M11', 1200, 400, 'VIN', 'PBIAS', 'TIMER', cfg['sense_w'], '4u', c='runs the timer once PBIAS is near its level, then sits in triode')
cap('C4', 1200, 550, 'TIMER', 'VSS', cfg['timer_cap'], cfg['timer_cap'], c='100 fF')
cap('C6', 1000, 550, 'RAMP', 'VIN', '7u', '7u', c='74 fF, 20 nA into M30 on a 10 us ramp')
nm('M30', 1000, 700, 'RAMP', 'RAMP', 'VSS', '1u', '1u', c='clamps RAMP near one VGS')
nm('M31', 1200, 700, 'TIMER', 'RAMP', 'VSS', '10u', '1u', c='10 x M30, holds the timer at zero while VIN rises fast')
pm('M12', 1400, 400, 'VIN', 'TIMER', 'PRECHARGE', '1u', '1u', c='loses to M13 once TIMER is a threshold below VIN')
nm('M13', 1400, 550, 'PRECHARGE', 'NBIAS', 'TRIGGER', '2u', '1u', c='a few IB')
nm('M25', 1400, 650, 'TRIGGER', 'TIMER', 'VSS', '1u', '1u', c='keeps M13 out during the start-up kick')
pm('M26', 1200, 250, 'VIN', 'PRECHARGE', 'TIMER', '0.5u', '4u', c='weak, holds M12 off once the latch has closed')
nm('M24', 1400, 700, 'PRECHARGE', 'PRECHARGE_B', 'VSS', '1u', '1u', c='latches the end of the precharge')
cap('C5', 1600, 700, 'PRECHARGE_B', 'VSS', '7u', '7u', c='holds PRECHARGE_B low at power-up, so the latch starts in precharge')
pm('M22', 1600, 400, 'VIN', 'PRECHARGE', 'PRECHARGE_B', '1u', '1u', c='beats M27 early in the fall of PRECHARGE')
nm('M23', 1600, 550, 'PRECHARGE_B', 'PRECHARGE', 'HOLD', '1u', '1u', c='switch only, M27 sets the current')
nm('M27', 1600, 650, 'HOLD', 'NBIAS', 'VSS', '1u', '4u', c='IB / 2, starves the inverter against crowbar')

T.append(('PBIAS REPLICA', 1900, 200))
T.append(('Each replica is a 4 x copy of its leg. It holds the rail at its level until the timer ends, then is cut at both ends.', 1900, 100))
pm('M28', 1900, 300, 'VIN', 'PRECHARGE_B', 'PBIAS_REPLICA_SRC', '4u', '0.5u', c='cuts the supply too, so the drain of M15 stays put')
pm('M14', 1900, 400, 'PBIAS_REPLICA_SRC', 'PBIAS_REPLICA', 'PBIAS_REPLICA', cfg['k_p'], '4u', ng=cfg['k'], c='4 x M8')
nm('M15', 1900, 500, 'PBIAS_REPLICA', 'NBIAS', 'PBIAS_BOOST_SRC', cfg['k_n25'], '4u', ng=cfg['k'], c='4 x M7')
nm('M16', 1900, 600, 'PBIAS_BOOST_SRC', 'PRECHARGE', 'VSS', '4u', '0.6u', c='cut at the source, so the drain of M15 does not kick NBIAS')
pm('M21', 2100, 500, 'PBIAS_REPLICA', 'PRECHARGE_B', 'PBIAS', '0.5u', '0.5u', c='small, so its charge moves PBIAS by under 1 mV when it opens')

T.append(('NCAS REPLICA', 2400, 200))
pm('M29', 2400, 300, 'VIN', 'PRECHARGE_B', 'NCAS_REPLICA_SRC', '4u', '0.5u', c='cuts the source, so the drain of M18 does not kick PREF')
pm('M18', 2400, 400, 'NCAS_REPLICA_SRC', 'PREF', 'NCAS_REPLICA', cfg['k_n25'], '4u', ng=cfg['k'], c='4 x M9')
nm('M19', 2400, 500, 'NCAS_REPLICA', 'NCAS_REPLICA', 'NCAS_REPLICA_FLOOR', cfg['k_p'], '4u', ng=cfg['k'], c='4 x M10')
r = chain(r, 2400, 650, 'NCAS_REPLICA_FLOOR', cfg['rr_seg'], cfg['rf_l'], 'RR', 'R / 4, two segments of the floor', bottom='NCAS_REPLICA_CUT')
nm('M17', 2600, 650, 'NCAS_REPLICA_CUT', 'PRECHARGE', 'VSS', '4u', '0.6u', c='opens after M20')
nm('M20', 2600, 500, 'NCAS_REPLICA', 'PRECHARGE', 'NCAS', '1u', '0.6u', c='small, for little charge on NCAS when it opens')

ports = [('iopin.sym', 'VIN'), ('iopin.sym', 'VSS'), ('opin.sym', 'PBIAS'), ('opin.sym', 'NCAS')]
emit(ports, T, D, sys.argv[1])
