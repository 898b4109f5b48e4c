# Light-load efficiency

The stretch row asks for 40% at tt, 2.7 V and 1 uA. The clean-clone CI runs of be98c2d and 92ced57
give 33.9%. The model's split at that point (block decks of `make model-curves` at tt, 2.7 V) is
1.11 uW in the comparator, 0.27 uW of charge sharing, 0.25 uW in the bias generator, 0.22 uW of drive,
0.19 uW in the clock buffers of the phase generator and 0.11 uW in the divider string, against
1.10 uW delivered. 40% needs about 0.5 uW less.

## Attempt 1: clock gated by the request

- The two clock buffers (CLKB, CLKI) of the phase generator switch on every edge whether a burst is
  called or not, about 86 nA at tt and 3.0 V in the phases bench.
- We gated them with an enable, so the latch sees the clock only while COMP or the latched request is
  high. CLKB became a NOR of CLK and ENB, with ENB a NOR of COMP and M, and the ENB PMOS on the VIN side
  so that CLK toggles no charge from VIN while ENB is high. Taking M into the enable keeps the latch
  transparent until the request has followed a falling COMP, so the latch never closes on a stale 1.
- CLKI then rises without a clock edge whenever the enable closes, so the NAND that starts phase 1
  also takes the raw CLK (NAND of M, CLKI and CLK). Phase 1 can then start only on a clock edge.
- The change was tried on a copy of the phase generator's netlist (7 devices added), with a new
  sampling bench: calls 4 us apart with COMP rising 40, 10, 5, 3, 2, 1, 0.5, 0, -0.5, -1, -2 and -5 ns
  before a clock edge and staying high for 1 us.

| Converter bench, core extracted | before (CI of be98c2d) | attempt 1 |
|---|---|---|
| tt, 2.7 V, 1 uA | 33.9% | 35.8% |
| tt, 3.0 V, 10 uA | 57.7% | 57.8% |
| slow, 3.0 V, 10 uA | 60.2% | 60.4% |
| fast, 3.0 V, 10 uA | 52.9% | 53.2% |
| idle current, tt, 3.3 V | 0.66 uA | 0.56 uA |
| phase generator between calls, tt, 3.0 V (phases bench) | 86.4 nA | 0.77 nA |

| Sampling bench | tt | slow | fast |
|---|---|---|---|
| shortest phase 1 | 126.2 ns | 141.0 ns | 91.0 ns |
| fewest bursts in a call | 2 | 1 | 1 |
| longest delay from a clock edge to G2 | 10.2 ns | 10.8 ns | 9.5 ns |
| bursts outside a call | 0 | 0 | 0 |

The plain latch gave 123.1 ns, 2 bursts, 9.6 ns and no stray burst on the same bench at tt. A call
with one burst at slow and fast is a request that came too close to its edge and was taken on the
next one, with COMP gone before a third edge.

The request is sampled cleanly, but the row stays at 35.8%. The attempt was not put into the
product then, because it changes how the request latch of Gersc architecture (Firing) is clocked and
no reading of that change before its design could be arranged in that round. Its netlist edit and
sampling bench were lost with the machine that held them.

## Attempt 2: the gate in the product

The change was read before it was designed (design review, "Review of the gated request clock"), and
the phase generator's schematic now carries it: ENB = NOR(COMP, M) and CLKB = NOR(CLK, ENB), six
devices and a 2 fF wire estimate on ENB. The NAND that starts phase 1 keeps its two inputs, because
the raw CLK that attempt 1 added to it lengthened phase 1 by 3 ns (finding G1). The bench
`request_sampling` and its rows guard the sampling at every corner.

| Figure | before, CI run of ae7844b | gate, CI run of 8dc0142 |
|---|---|---|
| efficiency, tt, 2.7 V, 1 uA | 33.9% | 35.8% |
| efficiency, tt, 3.0 V, 10 uA | 57.7% | 57.8% |
| efficiency, 3.0 V, 10 uA, slow and fast | 60.2%, 52.9% | 60.4%, 53.1% |
| idle current, tt, 3.3 V | 0.66 uA | 0.56 uA |
| phase generator between calls, tt, 3.0 V (phases bench) | 86.4 nA (attempt 1's bench) | 0.76 nA |

The stretch row is still missed.

## What is left

The comparator's static current is the largest term. Holding its first two stages at a low bias
between calls and raising it only around each burst (the route named in Gersc design review of the plan, finding R9)
would remove about half of the 1.11 uW, enough with the gated clock for 40%. It changes the
comparator of the plan and needs a reading of its own before it is designed.
