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
