# Comparator design failures

## Release too slow at the slow corner (478 ns against 250 ns)

- Cause: the second-stage device on X was 0.5/1 um, much weaker than the 4 um mirror it should track, so it tripped 30 mV above the balance point of X. With the clamped first stage that is about 3 mV at the input, which ate most of the 5 mV overdrive, and Y then fell slowly.
- Fix: we sized the second stage at the density of the mirror (4 IB at balance against a 4 IB load). The systematic trip point is now within 2 mV of VREF at every corner.

## Release still slow after the trip point was centred (435 ns)

- Cause: the clamp devices on X were long (0.5/16 um), and their gate capacitance made X the slowest node. X took 250 ns to travel 90 mV.
- Fix: we drew both clamps at 0.15/5 um, which keeps IB/8 at balance with a tenth of the gate area, and halved the cascode widths. Release is now 203 ns at slow.

## Regenerative keeper on Z slowed the release (254 ns)

- Cause: a pull-down keeper gated by Y and by the first inverter held Z low with about 1 uA, so Y had to fall much further before M16 won. The keeper also conducted against M16 while Y crossed.
- Fix: we removed the keeper. The trip edge of Z still needs a regenerative stage that does not move the release threshold.

## Crowbar in the first inverter on the trip edge

- Cause: Z falls at about 10 V/us (4 IB into a few fF), so a 0.3 um first inverter drew up to 21 uA and about 1.1 pC per trip at tt.
- Fix so far: we made the first inverter 0.15/2 um and the second one smaller, which brought it to 0.33 pC at tt. This is still above the 0.1 pC per burst that the comparator output and the latch input share.

## Converter current 590 nA against 400 nA

- Cause: between bursts Y follows the slow droop of FB, so every device gated by Y conducted for about a microsecond. The PMOS of the output stage fought a 4 IB pull-down, and the first inverter saw the slow fall of Z and drew up to 2 uA.
- Fix: Y now only drives M17, a PMOS whose fight is bounded by an IB sink, and M18 in series with that sink. Once the first inverter has switched, M20 pulls Z down through a 16 IB sink, and the first inverter's own pull-down is bounded at 32 IB. The converter run at tt, 3.0 V, 10 uA went from 587 to 398 nA with the sinks on CLM.

## Low trip threshold on Y made the release slow

- Cause: a decision stage with an NMOS on Y trips early, but after a burst Y has to fall from VIN to about 0.7 V. Release was 245 ns at tt and over 300 ns at slow in a comparator-only run with a 10 mV FB sawtooth.
- Fix: we kept the threshold about 0.7 V below VIN and cascoded the second-stage input (M14), so that the swing of Y no longer reaches X through the gate-drain capacitance of M13.

## Sinks on CLM moved the clamps of X

- Cause: the 16 IB and 32 IB sinks hung on CLM, and the cascode of M13 on CLH. At each edge of COMP their drains kicked CLM by about 15 mV and CLH by 25 to 50 mV, and at IB/2 the clamp reference takes more than a microsecond to recover. The low clamp of X then sat deeper while COMP was high, which acted as hysteresis: at 2.7 V the release after the second burst came too late, and 7 of 10 calls at tt needed 3 bursts. With the bias generator as it is now, the same version also stopped ngspice at slow, 2.7 V ("timestep too small", node xbias.nbias).
- Fix: the sinks and the cascode gate have a reference of their own (M29 to M31, IB/4), and CLH and CLM load only the clamps. In a replay of the converter's FB waveform, 100 pF on CLH and CLM also moved the release to the second burst, which confirmed the cause. On the schematic the converter at 2.7 V, tt, then needs at most 2 bursts per call, and the slow run reaches its end, although 5 of its 11 calls still need 3 bursts.

## 100 fF of MIM on the sink reference

- Cause: caps of 8 x 8 um from SNK and SNKH to VSS were tried to stop the kicks. The bursts at slow, 2.7 V, stayed at 3 in 6 of 11 calls, and the converter run at tt stopped at 29.3 us of 40.
- Fix: we removed the caps and keep SNK and SNKH apart from swinging tracks in the layout instead.

## Wire capacitance after extraction

- Cause: the first layout placed every net on its own full-length track in one channel. Extraction gave 10 to 15 fF on X, Y, Z and W1 against the 2 fF estimates, and COMP coupled 2.6 fF into SNK, which kicked it by about 100 mV and left W1 stuck half way for a microsecond (0.87 uA quiescent at slow). Release on the extracted netlist was 449, 581 and 402 ns at tt, slow and fast.
- Fix so far: nets whose spans do not overlap share a track height, SNK, SNKH, CLH, CLM and X never run beside a swinging track, X has no neighbour at all, the decision stage and its PMOS sit in the same row, and diode gates join their drains on Metal1. X is now 6.4 fF and Y 7.0 fF of wiring, and release is 240, 322 and 190 ns. At slow each fF on X costs about 16 ns and each fF on Y about 10 ns, so the slow corner still misses 250 ns.
- Open. With the extracted comparator the converter at 3.0 V draws 425 nA at tt (57.1%) and 297 nA at slow (58.3%), and needs 2 bursts in every call at tt. At slow, 2.7 V, calls need 3 or 4 bursts, because the trip comes about 5.7 mV below VREF. At fast, 3.0 V, ngspice stopped at 30.2 us with "timestep too small" at node xbias.nbias, while the comparator drew 2 uA just before a trip. Release at the slow corner needs either less capacitance on X and Y than this layout style gives (about 3 fF each) or more tail current.

## Latch of Z and W1 stopped ngspice

- Cause: M20 and M21 closed a loop from W1 back to Z. While VOUT droops, Y moves slowly and the loop passes slowly through its fold. There a Newton iterate turned every node to NaN (`set ngdebug` prints "non-convergence, node clk is nan", clk being the first node checked), no smaller step recovered, and ngspice stopped with "timestep too small". This stopped 9 of 131 runs in CI and 7 of 15 trim samples.
- We reproduced it at the end of the supply ramp of fast trim sample 5, in 4 s runs. Of 96 copies with COMP's wire load moved by 0.01 fF each, 3 stopped with the latch and none without it. KLU, trap integration, itl4 = 40 and 10 fF on Z and W1 each left 1 to 4 stops in 96.
- Fix: we removed M20 and M21 and widened M19 from 1u/4u to 4u/4u, so Z falls four times faster on the trip edge and the inverters after it see a short crossing. With the schematic at tt, release is 153 ns (157 before), trip 293 ns (352) and trip charge 0.18 pC (0.16). The converter at tt, 3.0 V, 10 uA gives 58.4% (58.9% before), and 66 trim runs at tt and fast ran without a stop.
- reltol = 1e-3 still stops ngspice in the converter at tt (43.7 us), so the options keep reltol = 1e-4.

## Layout DRC on the first GDS

- Cause: M1.b at the 0.15 um devices, whose strips the generator places 0.03 um further out than at 0.3 um and more; M3.b between via pads on neighbouring tracks at a pitch of 0.5 um; M4.b where a rail stub ran beside a strip; NW.e1 where the n+ tie sat 0.53 um from the edge of its well.
- Fix: the strip offset follows the width, tracks are 0.55 um apart and as wide as the pads, rail stubs sit in the gaps between devices, and the ties keep 0.83 um inside the wells.

## Release bench: FB lands short of the step

- Cause: the string's own capacitance makes FB sag by about 0.8 mV within 0.5 us of a VOUT step, so a step sized from the resistive ratio gave 4.2 mV of overdrive at release instead of 5 mV.
- Fix: a 250 ns run with the step at 20 ns gives the ratio 200 ns after the step, and the bench sizes its steps from that. The overdrive at release is now 4.9 to 5.0 mV at every corner.

## Redrawn layout still slow at the slow corner (262 ns)

- Cause: the decision stage lost M20 and M21, so we redrew the layout around X and Y. The pair became BAAB with A as one device of two fingers, so X leaves the pair by a single drain, and the X cascode, the second-stage input and both clamps sit right under it, the clamps sharing their X diffusion. X fell to 4.6 fF and Y to 4.2 fF, but Y still took a track four levels up, its stubs ran beside those of Z, and both tracks ran 1.1 um from a neighbour two levels off (D under X, SNK under Y), which alone added about 0.6 fF each. The release bench on the extracted comparator gave 262 ns at slow.
- Fix: X and Y keep three levels clear on each side, Y takes the lowest level of its span, and the gate pads of M17 and M18 sit away from their Z strips. X is now 4.3 fF and Y 2.8 fF. On the extracted comparator, with the bias generator, divider and phase generator as schematics, release is 172, 234 and 135 ns at tt, slow and fast.
- X stays near 4.3 fF in this layout style. A clearance of two or four levels gave 4.32 and 4.28 fF. What is left is the 8 um drop from the pair through the channel, the 12 um track under it and the 5 um gate head of M12.

## DRC on the redrawn layout

- Cause: M1.a at the right ends of the two n+ ties in the top row, where the Metal1 stub of the last strip on the tie overhung the end of the tie. M2.b where the SNKH gate pad of M14 was moved 0.12 um toward its YC strip.
- Fix: each top-row well now ends 0.96 um beyond its last strip, as it starts, so the tie covers the stub, and M14 keeps its gate pad centred.

## LVS fails on the wire estimates

- Cause: the comparator's schematic still holds the cap_cpara wire estimates XC1 to XC4, which LVS refuses as elements that can't be drawn.
- Fix: not in the layout. The estimates must leave the schematic now that the block is drawn, since extraction brings the real loads. A match run against a copy of the netlist without them passed, with 2,716 um2.

## Third burst in a call at 2.7 V

We ran the converter at tt, 2.7 V, 10 uA for 150 us with the comparator extracted and logged every call: the trip against the previous rising clock edge, FB - VREF at the trip and at each landing (220 ns after the edge), and the release. A call takes a little less than four clock periods, so each trip comes about 20 ns earlier against the edge than the one before, and the calls form a cycle of 64.5 us. One cycle (calls 44 to 67) is listed below, and the cycle before it is the same within 0.05 mV.

| Calls | Trip after the edge | FB - VREF at the trip | FB - VREF after landings 1, 2 and 3 | Release after landing 2 | Bursts |
|---|---|---|---|---|---|
| 44 | 484 ns | -1.8 mV | +1.8, +4.2 mV | (289 ns after landing 1, past the edge) | 2 |
| 45 to 51 | 154 to 8 ns | -2.9 mV | -0.8 to -1.6, +1.6 to +1.0, +4.0 to +3.4 mV | 276 to 463 ns | 3 |
| 52 to 67 | 492 to 108 ns | -2.9 to -2.2 mV | +0.8 to -0.4, +3.3 to +2.0 mV | 2 to 183 ns | 2 |
| 23 to 43 (cycle before) | 493 to 2 ns | -2.9 to -1.9 mV | +0.8 to -0.6, +3.2 to +1.9 mV | 1 to 215 ns | 2 |

- The third burst follows the call's phase against the clock. When a trip falls just before an edge (call 44), the first burst lands at once, the comparator cannot release at +1.8 mV before the next edge, and the second burst leaves FB 4.2 mV high. The next call then trips early in a clock period, waits longest for its first burst, and its second landing leaves only 1.0 to 1.6 mV. The comparator needs 276 ns or more to release from there, the request latch holds COMP at the next edge, and a third burst follows. Every call that had 1.85 mV or more after landing 2 released within 215 ns.
- What the comparator adds is a dynamic hysteresis. On the droop of 10 mV/us at VOUT, COMP rose 557 ns after FB crossed VREF, with FB 2.9 mV low. In a bench with the same droop, about 250 ns of this is Y climbing 1.9 V from VSS to the decision level of M17, and another part is YC (8.8 fF of wire) being recharged through the cascode. On release, X has to travel about 80 mV from its low clamp before M13 can pull Y down.
- As a single figure we took the sum of the FB deficit at the trip and the overdrive that releases within 280 ns of a step from 10 mV below VREF, on the release bench with the converter's droop added. It is 4.7 mV at tt and 7.0 mV at slow, and two bursts after the longest wait leave about 3.8 mV at tt. The attempts below aim at this sum.

The figures of each attempt are below. Bursts are the most in one call at 10 uA (tt, slow, fast), with the average at 2.7 V in brackets. Release, current (COMP low) and trip charge come from the comparator's sign-off on its extracted netlist. The sum is the figure defined above, from the release bench with the droop added.

| | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Bursts at 2.7 V, schematic | not run | 2, 2, 2 | 2, 2, 2 | 2, 2, 2 |
| Bursts at 3.3 V, schematic | not run | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| Bursts at 2.7 V, extracted | 3 (2.39), 3, 3 | 3 (1.95), 3 (2.38), 3 (2.27) | 2 (1.87), 3 (2.29), 2 (1.85) | 2 (1.72), 2 (2.00), 2 (1.43) |
| Bursts at 3.3 V, extracted | not run | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| Release, tt, slow, fast | 172, 232, 135 ns | 179, 243, 143 ns | 178, 242, 116 ns | 160, 221, 105 ns |
| Current at tt, 3.0 V | 330 nA | 370 nA | 378 nA | 378 nA |
| Trip charge, tt, slow, fast | 0.29 to 0.47 pC | 0.31, 0.27, 0.51 pC | 0.30, 0.26, 0.52 pC | 0.28, 0.25, 0.48 pC |
| Efficiency extracted, fast, 3.0 V | 53.4% | not run | 52.6% | 52.9% |
| Sum at tt and slow | 4.7, 7.0 mV | 4.2, 6.3 mV | 4.0, 6.1 mV | 2.6, 5.0 mV |

### Attempt 1: second stage at 6 IB, YC on a jumper

- Change: M13 from 0.9 to 1.35 um and M15 from 2 to 3 um wide, so the second stage runs at about 6 IB instead of 4 IB, which speeds the climb of Y. In the layout M13 now sits beside its cascode M14, and YC joins them on a Metal1 jumper (0.4 fF of wire instead of 8.8 fF). The clamps now come before M13, so the X track grew from 4.28 to 4.46 fF.
- On the schematic every call took at most 2 bursts, but the extracted comparator still gave 3 at 2.7 V at every corner (table below), although fewer calls took 3 at tt (1 in 27). The larger gate of M13 on X slowed the release at slow from 232 to 243 ns.

### Attempt 2: a lighter Y

- Change: M15 in two fingers around one Y drain, and M16 from 6 to 2 um long, which shortens the Y track.
- Extracted, tt and fast now take at most 2 bursts at 2.7 V, but slow still takes 3 (2.29 bursts a call on average).

### Attempt 3: a faster first stage

- Attempts 1 and 2 had made the release at slow slower, not faster (314 ns against 296 ns at 2.9 mV of overdrive). Every change of FB reaches X through D, which carried 18.5 fF of wire (5.1 fF of it to X1) and the gates of the mirror. In the bench, D with 2 fF of wire, or the mirror at a quarter of its gate area, brought that release to 278 and 276 ns.
- Change: M6 and M7 from 4u/4u to 2u/2u, D kept off the tracks next to D1 and X1 (11.8 fF of wire), and M13 from 1.35u/1u to 0.95u/0.7u, which halves its gate area on X at the same current. M13 at 0.5 um long shifted the trip so far at fast that the release bench never saw COMP rise again, so the length stayed at 0.7 um.
- The mirror and D change alone left one call in the 44 us window at slow with 3 bursts (2.06 a call on average). With M13 shortened as well every call at 2.7 V took at most 2 bursts at every corner. At slow, 2.7 V, where the average stays at 2.00, a run of 150 us (more than two cycles of calls) gave 2 bursts in each of its 64 calls after the first 10 us.
- The random offset of the mirror grows by about a factor of two with a quarter of the area. It adds to the spread that the trim has to take up (5 mV a code), and no mismatch run was made for it.
- The extracted converter ran to its end at every corner at 2.7, 3.0 and 3.3 V. At 3.0 V it gave 57.7% at tt and 60.2% at slow, and 52.9% at fast against the 52% limit (53.4% before), since the second stage draws 2 IB more. The mean output moved up by 1 to 3 mV, which the trim takes up.
- Still open: the decision stage has neither hysteresis nor regeneration, so the noise finding of the model notes stands, and the trip charge is still 0.25 to 0.48 pC against 0.1 pC.

### A floor for Y, dropped

A PMOS from Y to the cascode with its gate on VREF held Y about 0.9 V below the decision level between calls, so the trip edge climbed less. The trip came 0.5 mV earlier at tt, but Y between calls now kept M18 on, and M18 and M19 drew their 4 IB all the time (521 nA at tt against 378 nA). With M18 gated from the node below the new PMOS instead, the current was back, but the slower release ate the gain. The drawn version also failed DRC (TGO.e, TGO.f and M2.b next to the new PMOS), so we removed it before attempt 3.
