# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI,
with `make crossings` (configuration `signoff/crossings/crossings.toml`: the drawn bias generator and
divider extracted, the comparator, phase generator and power stage as schematics). The bias start-up
runs on the 10 us ramp.

| Crossing | Bias start-up | Release | Trip | Phase 1 | Dead times (enter, exit) | FB settling |
|---|---|---|---|---|---|---|
| slow and cold (ss, 2.7 V, 0 C, typical passives) | 5.07 us | 171 ns | 385 ns | 100.0 ns | 7.8, 8.1 ns | 2.14 ns |
| fast and hot at low supply (ff, 2.7 V, 70 C, typical passives) | 4.59 us | 150 ns | 325 ns | 101.5 ns | 8.9, 9.4 ns | 2.15 ns |
| slow MOS, best-case passives (ss, 3.0 V, 27 C) | 3.30 us | 129 ns | 283 ns | **73.0 ns** | 7.6, 7.9 ns | 2.17 ns |
| fast MOS, worst-case passives (ff, 3.0 V, 27 C) | 7.34 us | 175 ns | 430 ns | **185.3 ns** | 6.9, 7.2 ns | 2.16 ns |
| limit (own rows, bias start-up row) | at most 10 us | at most 250 ns | | 80 to 150 ns | 5 to 15 ns | at most 100 ns |

The bias generator, comparator and divider hold their rows at every crossing. The phase-1 timer does
not. Its ramp current is a copy of IB, which follows rhigh, and the ramp ends one Vtn plus Vtp above
ground, which follows the MOS thresholds. The named corners pair slow MOS with worst-case passives,
where the low current and the short ramp cancel. The crossings pair them the other way, so the two
add: with slow MOS and best-case passives phase 1 ends at 73 ns, and with fast MOS and worst-case
passives it lasts 185 ns, against 80 to 150 ns. The miss is listed in `signoff/pending`. Phase 1 is
also shorter than 80 ns at the fast corner (ff, 70 C, best-case passives) with 2.7 V in, where the
converter still meets its rows at 2.7 V. A trip level that tracks rhigh is not enough, because rhigh
by itself spans 1.96 over the corners against the window's 1.875. A timer that held the crossings
with a MOS resistor, and failed on mismatch, is described in `doc/failures/phase_gen.md`.
