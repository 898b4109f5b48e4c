#!/usr/bin/env python3
"""Write xschem/comparator.sch from its device list."""
import sys, json
# device: (kind, name, pins, params, comment, label)
PINOFF = {
 'nmos': {'D':(20,-30),'G':(-20,0),'S':(20,30),'B':(20,0)},
 'pmos': {'S':(20,-30),'G':(-20,0),'D':(20,30),'B':(20,0)},
}
SYM = {'nmos':'sg13g2_pr/sg13_hv_nmos.sym','pmos':'sg13g2_pr/sg13_hv_pmos.sym'}
def emit(ports, groups, out):
    L = ['v {xschem version=3.4.5 file_version=1.2 generator="tools/comparator_sch.py, do not edit"}','G {}','K {}','V {}','S {}','E {}']
    y = -200
    for i,(kind,lab) in enumerate(ports):
        L.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (kind, y+30*i, i+1, lab))
    nl = [0]
    def lab(x,y,net):
        nl[0]+=1
        L.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x,y,nl[0],net))
    gy = 0
    for title, devs in groups:
        L.append('T {%s} -20 %d 0 0 0.3 0.3 {}' % (title, gy-100))
        x = 0
        for d in devs:
            kind, name, pins, params, comment = d
            attr = 'name=%s %s' % (name, params)
            if kind=='nmos': attr += ' model=sg13_hv_nmos spiceprefix=X'
            if kind=='pmos': attr += ' model=sg13_hv_pmos spiceprefix=X'
            if comment: attr += '\ncomment="%s"' % comment
            L.append('C {%s} %d %d 0 0 {%s}' % (SYM[kind], x, gy, attr))
            for p,(dx,dy) in PINOFF[kind].items():
                lab(x+dx, gy+dy, pins[p])
            x += 200
        gy += 250
    open(out,'w').write('\n'.join(L)+'\n')

N='nmos'; P='pmos'
def n(name,d,g,s,w,l,ng=1,c='',b='VSS'): return (N,name,{'D':d,'G':g,'S':s,'B':b},'l=%s w=%s ng=%d m=1'%(l,w,ng),c)
def p(name,s,g,d,w,l,ng=1,c='',b='VIN'): return (P,name,{'S':s,'G':g,'D':d,'B':b},'l=%s w=%s ng=%d m=1'%(l,w,ng),c)
ports=[('iopin','VIN'),('iopin','VSS'),('ipin','VREF'),('ipin','FB'),('ipin','PBIAS'),('ipin','NCAS'),('opin','COMP')]
g=[]
g.append(('FIRST STAGE',[
 p('M1','VIN','PBIAS','TAIL','8u','4u',2,'8 IB, sets the slew of X'),
 p('M2','TAIL','VREF','X','4u','2u',1,'input pair, 2 um long for matching',b='TAIL'),
 p('M3','TAIL','FB','D','4u','2u',1,'input pair, 2 um long for matching',b='TAIL'),
 n('M4','D','NCAS','D1','2u','2u',1,'4 IB at the density of the NCAS master'),
 n('M5','X','NCAS','X1','2u','2u',1,'4 IB at the density of the NCAS master'),
 n('M6','D1','D','VSS','2u','2u',1,'mirror at 4 IB, small gate to keep the D pole fast'),
 n('M7','X1','D','VSS','2u','2u',1,'mirror at 4 IB, small gate to keep the D pole fast'),
]))
g.append(('CLAMP OF X',[
 p('M8','VIN','PBIAS','CLH','1u','8u',1,'IB/2 for the clamp reference, which nothing else loads'),
 n('M9','CLH','CLH','CLM','0.5u','4u',1,'puts CLH one follower VGS above CLM'),
 n('M10','CLM','CLM','VSS','0.5u','4u',1,'same density as M6, so CLM tracks D'),
 n('M11','VIN','CLH','X','0.15u','5u',1,'low clamp, IB/8 at balance, small gate to keep X light'),
 n('M12','X','X','VSS','0.15u','5u',1,'high clamp, IB/8 at balance, small gate to keep X light'),
]))
g.append(('SECOND STAGE',[
 n('M13','YC','X','VSS','0.95u','0.7u',1,'about 6 IB at the balance of X, short to keep X light'),
 n('M14','Y','SNKH','YC','0.5u','0.6u',1,'cascode, keeps the swing of Y off X'),
 p('M15','VIN','PBIAS','Y','3u','2.2u',2,'about 6 IB load, two fingers around one Y drain'),
 n('M16','Y','VREF','VSS','0.15u','2u',1,'pulls Y low while the bias is off, 2 um long to keep the Y track short'),
]))
g.append(('DECISION',[
 p('M17','VIN','Y','Z','0.5u','0.5u',1,'turns on about 0.7 V below VIN, so release needs little swing of Y'),
 n('M18','Z','Y','Z1','0.3u','0.6u',1,'minimum gate on Y'),
 n('M19','Z1','SNK','VSS','4u','4u',1,'4 IB, bounds the current while Y crosses, sets the fall of Z'),
]))
g.append(('FIRST INVERTER',[
 p('M22','VIN','Z','W1','0.6u','0.5u',1,'strong, switches while Z is near VIN'),
 n('M23','W1','Z','W1N','0.15u','0.6u',1,'minimum'),
 n('M24','W1N','SNK','VSS','8u','1u',1,'32 IB, bounds the crowbar while Z falls'),
]))
g.append(('OUTPUT',[
 p('M25','VIN','W1','W2','0.5u','0.5u',1,'taper'),
 n('M26','W2','W1','VSS','0.15u','1u',1,'long, W1 ends its fall on a bounded sink'),
 p('M27','VIN','W2','COMP','1u','0.5u',1,'latch input plus wire in about 1 ns'),
 n('M28','COMP','W2','VSS','0.5u','0.6u',1,'latch input plus wire in about 1 ns'),
]))
g.append(('SINK REFERENCE',[
 p('M29','VIN','PBIAS','SNKH','0.5u','8u',1,'IB/4, apart from CLM so that the sinks cannot kick the clamps'),
 n('M30','SNKH','SNKH','SNK','0.25u','4u',1,'cascode gate for M14, one VGS above SNK'),
 n('M31','SNK','SNK','VSS','0.25u','4u',1,'4 IB per square, as CLM'),
]))
emit(ports,g,sys.argv[1])
