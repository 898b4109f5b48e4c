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
