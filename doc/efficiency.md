# Efficiency margin

The specification asks for 52% at 10 uA and 3.0 V at every corner with the core extracted, and 55% at the
typical corner. The first cut had 56.4% at tt, 60.3% at slow and 52.4% at fast on the schematic, so the
fast corner stood 0.4 points above its limit before any layout parasitic. We aimed at 55% at every corner
and 58% at tt on the schematic before drawing the core.

Every figure below is the converter bench on the schematic netlists (`converter.eff_pct` at 3.0 V and
10 uA), run with `signoff sim signoff/gersc.toml converter --corner tt,slow,fast --at vdd=3.0 --at iload=1e-5`
on the version of each step.

## Where the charge went

We split the supply of the first cut by block in a copy of the top level with one supply source per
block (30 us of the converter at 3.0 V and 10 uA, schematic). That copy is not part of the project.

| Block, average current from VIN | slow | tt | fast |
|---|---|---|---|
| bias generator | 62 nA | 92 nA | 159 nA |
| comparator | 329 nA | 588 nA | 880 nA |
| phase generator (drive, timer, clock) | 595 nA | 725 nA | 813 nA |
| power stage, per burst | 8.8 pC | 8.1 pC | 7.3 pC |

The comparator's output stage alone took 259 nA at tt, most of it in the first inverter after Z while
Y crossed slowly at each trip. In the phase generator the four final drivers drew 0.51 pC per burst at
tt, and a keeper in the request latch fought the clearing PMOS for 74 fC while DONEB fell slowly.

## Steps

| Step | slow | tt | fast |
|---|---|---|---|
| first cut | 60.3% | 56.4% | 52.4% |
| 1. switches at half width (S1 8 um, S2 4 um, S3 1.5 um, S4 6 um), latch keeper 4 um long | 61.1% | 57.2% | 53.0% |
| 2. final drivers at half width, phase-1 timer capacitor 13 fF for the real bias | 61.2% | 57.4% | 53.2% |
| 3. comparator output stage with bounded currents (`doc/failures/comparator.md`), bias generator and divider extracted | 62.0% | 58.9% | no figure |
| 4. comparator decision stage without the latch of Z and W1, M19 at 4 IB, comparator drawn, whole core extracted | 61.7% | 58.3% | 53.4% |
| 5. comparator second stage at 6 IB, mirror at 2u/2u, M13 0.95u/0.7u, for at most 2 bursts a call at 2.7 V | 60.2% | 57.7% | 52.9% |

Step 3 comes from the clean-clone CI run of this version. Its fast run stopped ngspice at 22.8 us
(`doc/failures/converter.md`). The same circuit with the bias generator's schematic gave 54.8% at fast
(`signoff sim ... converter --corner fast --schematic`, comparator without wire estimates), so the fast
corner stands near 55% but not over it. These are three recorded attempts at 55% at fast. The next
candidates are the bias generator's legs at half current, which would save about 40 nA at fast, and
gate lines shorter than the 100 um that the estimates assume, once the power stage is drawn.

The comparator in step 3 draws 419 nA at tt and 3.0 V in the converter on the schematic (from the
per-block supply split), against 588 nA in the first cut. On its first extraction it drew 425 nA at
tt, but its release at slow grew to 322 ns, so it is not yet used extracted.

Step 4 comes from `signoff sim signoff/gersc.toml efficiency_extracted --corner tt` (and slow, fast) at
3.0 V and 10 uA, with the comparator, bias generator and divider extracted. The latch was removed
because ngspice stopped in its fold, so the fast corner has a figure again. It costs about 0.5 points
against step 3 at tt, mostly the longer fight of M17 with the 4 IB sink on a slow droop (row D1 of
`doc/design_review.rst`). The fast corner stands at 53.4%, above the specification's 52% and below the
55% aimed at.

Step 5 comes from the clean-clone CI run of be98c2d (`efficiency_extracted`). It trades 0.5 points at
fast and 0.6 at tt for the third burst at 2.7 V (the comparator's failure notes, "Third burst in a
call at 2.7 V"): the comparator draws about 50 nA more.
