# Model bench failures

## Plates split by the flying capacitor's voltage

- Cause: the first plate deck took CFLY, C_top and C_bottom from VOUT ramps alone, with the switches in four states. CFLY sat at 1.0 to 1.2 V in one state and at 1.8 to 2.0 V in another, and the MIM's voltage coefficient (about 1.5% between the two) landed in the plates. C_top came out at -15 fF at tt.
- Fix: the two windows that split the plates (S1 and S2 on) now ramp VIN and VOUT over the same bias of CFLY, one from each side, so the coefficient drops out. C_top is 31 to 33 fF and C_bottom 80 to 96 fF at the three corners (`model_blocks` in the clean-clone CI run of be98c2d, 3.0 V, schematic power stage).

## Noise deck at the trip of the faster comparator

- Cause: the noise deck swept VOUT through the comparator's trip and then asked for an operating point at the crossing. With the comparator's faster first stage, the slow corner found that point only by a transient op, which put Y at VIN with a gain of 1.3, and the log check refused the run. A check of the state it found showed that at tt and fast the point had COMP at a rail while Y stayed in its linear range, because COMP crosses within a fraction of a sweep step.
- Fix: a bench servo with a filter corner near 1e-10 Hz holds Y at the decision stage's level through VOUT, so the operating point converges by Newton at every corner, and the deck prints Y, the gain and the bias generator's current, which the model checks (Y inside its swing, a gain of at least 100, the bias current of the transient run). The loop is open over the noise band.
