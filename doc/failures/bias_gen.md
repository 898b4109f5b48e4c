# bias_gen failures

Failures met while bringing up the bias generator. The design notes come from the schematic with the bias_startup and bias_restart benches, the layout notes from `signoff run signoff/bias_gen.toml` and its extracted netlist.

## Sense-terminated boost overshot NCAS

- We first precharged each rail with a switched boost current (10 IB) and stopped it with a sense device on the rail. NCAS overshot to 0.94 V against 0.77 V at tt on the 10 us ramp.
- The NCAS rail sees the floor resistor in series with the diode, about 7.5 Mohm, so with 1 pF an error decays with a time constant near 7.5 us (11 us at slow). Any termination error is paid in full.
- We now drive each rail during the precharge from a 4 x scaled replica of its own leg, linked to the rail by a switch. The replica has the same level by construction, so nothing has to be sensed, and the rail settles with a time constant five times shorter.

## Master runs hot during a fast ramp

- On the 10 us ramp NBIAS sat about 15 mV high (about 1.5 times the current) until the ramp ended, and relaxed over 3 to 4 us after it. PREF must follow VIN, and the charge for its capacitance to ground comes through the diode M2, so every PMOS mirror runs hot.
- Ending the precharge during the ramp left both rails at the hot level, and t_start reached 17 us at tt.
- A slope detector (C6, M30, M31) now holds the timer at zero while VIN rises faster than about 0.1 V/us, so the precharge always ends a few microseconds after the ramp, when the master has settled. The end is also referred to VIN (M12 loses once TIMER is a threshold below VIN).

## Cutting the replicas kicked the master

- When the PBIAS replica was cut at its supply, the drain of M15 fell by 2.3 V and pulled NBIAS down by 20 mV through its overlap capacitance. Cutting the NCAS replica at the bottom let the drain of M18 rise to VIN and pushed PREF up by 9 mV. Either kick moved the tail current by about 10% for several microseconds.
- Each replica is now cut at both ends, so the drains of the mirror devices on NBIAS and PREF stay where they were.

## Precharge latch

- The start-up kick of the master made the trigger sink M13 strong enough to end the precharge before the rails had moved, and the latch then fought M12 with 13 uA. We gate M13 with TIMER (M25), so it is out of the circuit until the timer runs, and M26 holds M12 off once the latch has closed.
- With a coupling capacitor on PRECHARGE the latch could still power up in the done state. It now powers up through C5, which holds PRECHARGE_B low.
- The plain inverter on PRECHARGE drew up to 7 uA of crowbar while PRECHARGE fell slowly. M27 now starves its pull-down at IB / 2, so the inverter trips early and the latch closes fast.

## Link charge injection

- The 2u x 0.5u PBIAS link moved PBIAS by about 3 mV when it opened, which is a 6% step of the tail current at slow. The links are now 0.5u x 0.5u (PBIAS) and 1u x 0.6u (NCAS).

## Master stopped at full VIN never restarted

- The start-up node had no DC path up, only C3 to VIN, so the leg worked only while VIN rose. In `benches/bias_restart.sp` the first cut stayed off after NBIAS was held at VSS for 5 us at full VIN, at tt.
- A keeper now pulls STARTUP up against M6: M32 and M33, two long diode-connected NMOS from VIN, and M34, a 0.15 x 250 um PMOS with its gate on VSS, in a well of its own on KEEP_SRC. It sources 0.2, 1.3 and 3.8 nA at slow, tt and fast, which M6 sinks once the master runs.

## Keeper split into series devices

- The keeper was first four 250 um PMOS in series. ngspice stopped with a time step too small at NBIAS on the 10 us ramp at tt and fast. The nodes between the devices floated while the chain was off, and the quasi-static charge of the long channels drove them to -4 to -12 V.
- The keeper is now one device, with the drop taken by the two long NMOS diodes. No node of it floats between two long channels.

## Keeper gate on NBIAS

- With its gate on NBIAS the keeper would have shut itself off once the master ran. Its 37 um2 of gate coupled the ramp of its source into NBIAS (about 100 fF at 0.3 V/us), the master ran at 1.6 times its current through the 10 us ramp, and t_start rose from 2.8 to 13.4 us at tt.
- The gate is on VSS. The static cost is set by the size of the keeper, 3.8 nA at fast.

## Minimum metal area in the layout

- The first GDS had one M3.d and one M4.d error. The Via2 and Via3 that took the keeper gate into the VSS column had only their own 0.3 x 0.2 um pads, and PBIAS_REPLICA_SRC, which leaves no row, got a spine column of a single pad.
- That link is now a stack with a 0.3 x 0.5 um Metal3 pad, and every spine column is at least 0.8 um long.

## Coupling between spine columns

- With the Metal4 columns 0.6 um apart and every signal track in order of first use, the extracted generator took 24 us at tt and 33 us at slow on the 10 us ramp, against 2.8 and 3.5 us on the schematic. Without the couplings between signal nets it took 3.0 us at tt.
- Columns 0.8 um apart with VSS shields between the master's nets and the precharge logic, and STARTUP and VIN leaving the keeper at the bottom instead of running over the whole height, brought it to 16 and 23 us. The rest came from PBIAS next to TIMER and PRECHARGE_B in the PMOS channels, 5 to 6 fF each, so the end of the precharge kicked PBIAS by an estimated 30 mV.
- Each row now lists its tracks with the quiet nets first and a shield track on its rail. The coupling from PBIAS to any logic net is under 1 fF, and t_start is 5.2, 6.8 and 3.2 us at tt, slow and fast.

## Interdigitated M1 and M2

- M1 and M2 were drawn as 1 um halves in the order M1 M2 M2 M1. The narrow-width shift of the halves is not shared by M9 (2.5 um), so the NCAS leg ran low and NCAS sat 21 mV under the schematic.
- M1, M2 and M9 are whole devices side by side in one orientation. The K = 8 pair keeps its common centre, since M4 is built from 2 um units as in the schematic.

## Folded keeper refused by the kit's deck

- To fit the compact floorplan we first folded M32, M33 (0.15 x 100 um) and M34 (0.15 x 250 um) into legs 0.6 um apart under one poly plate each, joined by U-turns of channel.
- DRC reported Gat.f on all three, because the deck accepts only rectangular gates. LVS also read L = 101.3 um for M32 and M33, since Magic takes the length as gate area over width and counts the U-turn corners.
- The keeper devices now run straight along the bottom of the block under everything else. Their 251 um sets the width of the box, so the rows were rearranged to make the box low instead (see below).

## First compact cut was slow to start at tt

- The first compact cut kept all five rows on one spine, put the keeper along the bottom and all six capacitors over the resistors, with their links crossing spine A from the left. It passed DRC and LVS at 19,701 um2.
- On the 10 us ramp, bias_startup gave 12.3 us at tt against 5.2 us before the redraw, while slow (6.5 us) and fast (3.2 us) barely moved. The extracted couplings from the quiet nets to the precharge logic had grown: NCAS to TIMER from 0.18 to 1.08 fF, PREF to RAMP from 0.33 to 0.76 fF, PREF to PRECHARGE_B from 0.05 to 0.42 fF and STARTUP to TIMER from 0.03 to 0.34 fF. We did not find which run carried each of them.
- The final floorplan puts the PMOS rows on a spine of their own beside the NMOS rows, bridged through the NMOS device bands, and moves the timer and precharge capacitors above the PMOS rows, where the links of their top plates cross no quiet column. There NCAS to TIMER is 0.16 fF and PREF to RAMP 0.10 fF, and the start-up takes 5.5, 7.1 and 3.6 us at tt, slow and fast.

## Small DRC errors of the redraw

- A 0.53 um Metal3 line from the last replica stripe to its nearby column fell under M3.d. Every string end now gets at least 0.5 um of extra Metal3.
- The keeper's drain pads from the generator are 0.16 um high, too little for a Via1 (V1.c, M1.d), and a full pad next to the gate strip broke M1.b. Each Via1 now sits on a stub of Metal1 drawn away from the gate strip.
- A thick-oxide well tap beside the keeper left a ThickGateOx sliver under TGO.f, so the tap is a thin-oxide one as in the rows.
- A resistor stub that lands on the ring 0.2 um from a shield's Metal2 pad broke M2.b. Such stubs are joined to the pad.

## Compact layout slowed every run of the whole converter

- Each rhigh resistor of the first compact cut was seven units in series, joined on Metal1, so the extracted generator had 102 rhigh devices (98 and four dummies), 1,566 capacitors and 221 nodes, against 14 units, 308 capacitors and 94 nodes before the redraw.
- 20 us of the converter deck at tt took 105.3 s against 73.4 s with the old extraction, and 84.8 s when the rhigh units were swapped for linear resistors in a timing test. Clean-clone CI runs went from 26.6 minutes to 41 and 33.5 minutes.
- Each resistor is now one bent device: its seven fingers are joined at alternate ends by bends of the same 0.5 um rhigh strip, with poly heads only at its two ends. The fingers stay where they were, so the box is still 11,737 um2. The extraction holds 18 rhigh devices (14 and four dummies), 429 capacitors and 53 nodes (both cuts counted the same way, from `signoff extract`), and `signoff/bias_gen.toml` passes DRC, LVS and its rows.
- The same 20 us of the converter deck at tt, 3.0 V and 10 uA, with the other cells of the sign-off's netlist, run side by side on one core each on this session's machine: 171.7 s with the folded units, 121.3 s with the bent devices. That machine ran the folded cut 1.6 times slower than the one of the first timing test, so only the ratio of the two compares.
- Magic counts 1.48 um of length for each bend, so fingers of 31.59 and 35.16 um extract as 230.01 and 255.00 um, the schematic's lengths. The kit's rhigh model gives a bend of this geometry 0.98 um (2 weff / kappa plus the 0.48 um gap), so by the kit's own formula the drawn resistors are 1.3% below the extracted value: 735.3 against 745.1 kohm for R1 at typical, against 747.0 kohm for the seven units of the first cut. The rhigh corners span -25% to +25%, so this is inside what the sign-off already covers, and it is the extracted value that the sign-off simulates.
