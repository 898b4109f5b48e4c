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
