# bias_gen failures

Failures met while bringing up the first cut of the bias generator, all on the schematic with the bias_startup bench.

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
