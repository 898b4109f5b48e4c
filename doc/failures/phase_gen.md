# Phase generator failures

## Timer spread across corners

- A ramp fed from PBIAS and tripped at a fixed threshold inherits the bias spread of 0.69 to 1.69 times, a ratio of 2.45, while the 80 to 150 ns window allows 1.9.
- We precharge the ramp capacitor to VIN and trip it about Vtn plus Vtp above ground (the sensing NMOS has a diode-connected PMOS in its source). The ramp height then grows with the supply and shrinks with the thresholds, which offsets most of the bias spread.
- Schematic, phases bench: 128 ns at slow, 118 ns at tt and 88 ns at fast.

## PBIAS stand-in never settled

- The first bench started its 25 nA source after the supply ramp. The 1 pF on PBIAS then needs about 30 us to pull the diode on, so PBIAS sat within 40 mV of VIN and the timer never tripped (phase 1 was ended by the falling clock at 248 ns).
- We keep the source at 25 nA from time zero. The operating point at zero supply already holds the diode's gate voltage on the capacitor, and the ramp carries it along.

## Dead times of 1 ns

- Sensing the switch gates directly gave about 1 ns of dead time at each edge, against 5 to 15 ns.
- We made the PMOS stacks of the two sensing NOR gates long (3 um), and the NMOS of the inverter after each long (1.5 um) to limit crowbar on the slow NOR edge. This gives 7 to 8 ns at every corner.

## Burst charge over budget (open)

- One burst draws 0.76 pC at slow, 0.93 pC at tt and 1.13 pC at fast from the phase generator's supply, against 0.5 pC.
- The four switch gates with their 12 fF route estimates need about 0.65 pC at 3.0 V by themselves. The hv overlap capacitance (about 1.1 fF per um of NMOS width on each side) was left out of the budget. The drivers, the dead-time gates and the timer add about 0.25 pC.
- The budget needs to be revised with the power stage sizes, or the switches made smaller. We can recover part of the 0.25 pC by splitting the final drivers' gate drive.

## Snap of the timer stopped the converter simulation

- In the whole converter, ngspice returned NaN at the edge where the timer's sense node X snapped to
  VIN through a PMOS gated by DONEB. The regenerative pair had only a few fF on each node.
- We removed the snap PMOS and pull X up with 4 IB instead of 2 IB, and put 6 fF of MIM on DONEB.
  Phase 1 stays inside 80 to 150 ns at every corner on the phases bench.

## Timer spread at the crossings (open)

- The ramp current is a copy of IB, which behaves as a PTAT voltage over rhigh. Over the corners rhigh alone spans 0.68 to 1.33 times its typical value, a ratio of 1.96, while the 80 to 150 ns window allows 1.875. A ramp fed from PBIAS therefore needs a second element that cancels rhigh.
- A hand fit of C times the ramp height over IB, with the height any mix of VIN, a PTAT voltage and the MOS thresholds and with a MOS gate for C, gives at best a ratio of 1.83 over the three corners and four crossings. A trip level across an rhigh is that best case, with no margin left.
- We made three attempts, run with the phases bench at the three corners and at the four crossings (the two at 2.7 V with typical passives). Phase 1 in ns, charge at tt:

| Timer | tt | slow | fast | ss, 2.7 V, 0 C | ff, 2.7 V, 70 C | ss, best-case passives | ff, worst-case passives | q_burst_pc | iq_na |
|---|---|---|---|---|---|---|---|---|---|
| MIM ramp, as drawn | 122.1 | 139.3 | 87.0 | 100.0 | 101.5 | 73.0 | 185.3 | 0.808 | 86.4 |
| 1: MOS gate for TC | 133.1 | 139.0 | 105.2 | 105.9 | 113.0 | 83.3 | 194.1 | 0.814 | 86.4 |
| 2: trip across a MOS resistor | 105.5 | 134.6 | 93.5 | 121.1 | 120.3 | 101.9 | 108.8 | 0.844 | 86.6 |
| 3: one current through a MOS resistor | 235.8 | 240.9 | 241.6 | 241.0 | 239.6 | 241.2 | 222.4 | n/a | 86.5 |

- Attempt 1 replaced the 13 fF MIM by the gate of a 1.8 by 1.8 um hv NMOS. It failed: the gate only removes the MIM's 10%, and the current still follows rhigh, so the crossing with fast MOS and worst-case passives stays at 194 ns.
- Attempt 2 ramped TC, the gate of a 2.45 by 2.45 um hv NMOS, down from VIN with one sink unit and ended phase 1 when it crossed REF, held below VIN by two units through a 0.3 by 40 um PMOS in triode (gate at VSS, about 1.5 Mohm). A differential pair compared TC with REF. The ramp then lasts twice the resistor times TC, both MOS, and IB drops out except in the start of the sinks and the sense delay (30 to 60 ns together). It held the corners and the crossings, the dead times (6.9 to 9.4 ns) and the idle charge, and added 0.036 pC (4%) per burst at tt and 0.075 pC (8%) at fast. In the converter bench at tt it ran without numerical trouble, at 58.1% efficiency (10 uA, 3.0 V) against 58.3% for the timer as drawn.
- Attempt 2 failed on mismatch. With the hv mismatch models at tt (12 samples, seeds 101 to 112, hand decks), phase 1 ranged from 50 to 242 ns, with 3 of 12 samples inside the window and two that never tripped before the clock fell. The timer as drawn gives 86 to 185 ns on the same seeds, with 8 of 12 inside. The sink units were 0.3 by 0.5 um in weak inversion (a threshold sigma of 18 mV, about 40% on the ramp-to-reference ratio). We had kept them that small so that NB settles in 10 to 20 ns, because a slow NB start follows IB. We backed the attempt out (commit 8ad8ad0 holds it).
- Attempt 3 removed the current ratio. One PBIAS copy of about 20 IB flowed through a 0.3 by 100 um NMOS in triode (gate at VIN) into RAMP, and a PMOS pair compared RAMP with half of the top node, taken by two equal MIM capacitors. The crossing came 140 to 160 ns after the start, and the pair, at 0.2 to 0.6 V and a difference that grew by about 1.5 mV/ns, took 80 ns or more to respond. The falling clock ended phase 1 at six of the seven conditions. The burst charge cannot be compared, because phase 1 runs past the end of the bench's charge window.
- A working version needs either the ratio units of attempt 2 in strong inversion with a few um² each (about 0.3 by 15 um for 3% at 4 IB) and a start for NB that does not follow IB, because such units put 80 fF or more on NB, or attempt 3 with a shorter resistor and a comparator that resolves a few mV within 10 to 20 ns.

## Slow start of the timer sinks

- In attempt 2, a 4 IB master into 2 um long sinks left NB 40 to 90 ns from its level. REF and the ramp then started late by a time that follows IB, and phase 1 spread from 75 to 170 ns.
- A short master (3 by 2 um, about 16 IB) into 0.5 um units settles NB in 10 to 20 ns. A coupling capacitor from P1 onto NB was tried first. It lifted NB 0.15 V above its level, where the weak-inversion sinks ran at about 70 times their current and emptied TC, so we removed it.

## Mirror ratio from unequal widths

- Sinks of 0.3 and 1.2 um width on the same NB gave a ramp-to-reference ratio that moved with corner and temperature, because the narrow device has its own threshold and the sinks run in weak inversion.
- Identical unit devices in parallel fixed it.

## Replica PMOS sense kicked TC

- The first sense for attempt 2 was a PMOS with its source on TC and its gate on a replica diode below REF. The gate, held at VSS at rest, had to rise about 1.8 V at the start of phase 1, which kicked TC up by 60 to 100 mV and cost about 30 ns that followed IB.
- An NMOS differential pair with its inputs on TC and REF replaced it. Its tail node moves little at the start, so TC is barely kicked.

## Runt phase 1 while the bias starts

- With COMP high on a supply ramp from zero (slow, 1 us ramp), phase 1 lasts 227.6 ns at the first
  edge, then 2.65, 15.4, 35.1, 55.0 and 72.7 ns, and reaches 80 ns about 3.5 us into the ramp. At fast
  the sequence is 37.7, 3.5, 22.2 and 42.3 ns. Each burst still starts on a rising edge. The reviewer
  of the gated request clock found it in decks of its own (G3 in the design review), with the same
  lengths for the latch before the gate.
- The timer's sinks follow IB, which is still rising, so the ramp and the trip point are not yet at
  their levels. A phase 1 of 3 ns closes neither S1 nor S2 fully. Not mended. The start-up row passes
  and the bottom plate stays above its floor in the start-up bench, but no row measures the dead
  times of these first bursts.

## The NAND's raw clock lengthened phase 1

- The gated request clock as first read took the raw CLK into the NAND that starts phase 1, so that
  phase 1 could start only on a clock edge. Phase 1 grew from 122.60 to 125.72 ns at tt (phases
  bench). The reviewer's fix, the enable driven from its own inverter on MB so that M keeps its load,
  gave 125.83 ns.
- The third series NMOS and the PMOS on P1B were the cause: without them phase 1 is 122.69 ns. They
  were removed. CLKI rises without a clock edge only when the enable closes, which needs M low first.

## ngspice stopped at CLKI with the gate

- The no-load bench at fast and 2.7 V (outside CI, for the datasheet's idle current) stopped at
  18.1 us with "timestep too small" at CLKI, on the rising clock edge of a latched request, with
  every node of the latch and gate at a clean level just before. The phase generator before the gate
  ran through the same deck, and so did the gated one with 1 fF on CLKB_P.
- CLKB_P is the node between the enable's PMOS and the CLK PMOS of the NOR on CLKB. The schematic's
  devices carry no junction area, so such a stack node has only overlap capacitance. A 1 fF wire
  estimate, about the diffusion and wire that a drawn stack has there, is now on CLKB_P. The other
  stack nodes of the block carry none, and none of them has stopped a run.
