# Gersc datasheet

Gersc is a 2:1 series-parallel switched-capacitor step-down converter for IHP SG13G2, delivered as a
hard macro. It turns a 2.7 to 3.3 V cell into a trimmed 1.10 V rail for a sensor front end at 1 to
10 uA. A continuous-time comparator watches the divided output against a 0.6 V reference, and on a
rising clock edge the phase generator fires one charge burst when the comparator calls for one.
The clock reaches the request latch only while the comparator calls or a request is held, so between
calls only the gate pair on the clock input switches, and the input current falls with the load.

The flying capacitor (10 pF of cap_cmim) sits in series with the output from VIN in phase 1 and in
parallel with it in phase 2, which is also the rest state. Each burst delivers 2 CFLY (VIN - 2 VOUT),
about 10, 16 and 22 pC at 2.7, 3.0 and 3.3 V. The bias generator, comparator, phase generator and
drivers run from VIN, so the macro starts from the cell alone. Only the divider string sits on VOUT.

![Drawn core: comparator, bias generator, divider](core_layout.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.3 V | the cell, which powers every block but the divider string |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 1.10 V | regulated rail, needs 1 nF of decoupling outside the macro |
| CLK | input | 0 to VIN | 2 MHz clock into one minimum hv NOR gate (one PMOS and one NMOS gate) |
| VREF | input | 0.6 V | reference, one hv MOS gate |
| TRIM0..TRIM3 | input | 0 to VIN, static | binary trim code, TRIM3 the most significant bit, code 8 at mid-code |

The xschem symbol `xschem/gersc.sym` places the macro in a schematic. It netlists as one call of the
subcircuit `gersc` with the pins in the order above, which `spice/gersc.spice` defines from the leaf
netlists that `make netlist` writes.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 2.7 | 3.0 | 3.3 | V |
| Temperature | 0 | 27 | 70 | C |
| Load current | 1 | | 10 | uA |
| Decoupling on VOUT (cap_cmim) | | 1 | | nF |
| Clock frequency | | 2 | | MHz |
| Clock source impedance | | 1 | | kohm |
| VREF | | 0.6 | | V |
| VREF source impedance | | 10 | | kohm |
| TRIM source impedance | | 10 | | kohm |

## Electrical characteristics

Every figure below comes from the clean-clone CI run of commit 8dc0142 (`bash .ci/run`, SIGNOFF
PASS), unless its row names another run. The run of 971d8bc, without the 1 fF wire estimate on the
clock gate's stack node, gave the same figures within 0.02 points, 0.01 mV and 0.03 ns; that of
b27db87 also had a start-up run 10 us longer (27.8, 23.2 and 20.0 us). In
those runs the comparator, bias generator and divider
are their extracted layouts and the phase generator and power stage are schematics with estimated
wire loads, which this page calls "extracted core". The three columns are the slow (ss, 0 C, rhigh
and MIM worst case), typical (tt, 27 C) and fast (ff, 70 C, best case) corners, and the supply is the
one the row names. Code 8 and the 1 nF load capacitor apply throughout.

| Parameter | Conditions | Slow | Typ | Fast | Unit | Source |
|---|---|---|---|---|---|---|
| Mean output | 10 uA, 2.7 V | 1.1011 | 1.1009 | 1.0998 | V | extracted core |
| Mean output | 10 uA, 3.0 V | 1.1023 | 1.1020 | 1.1008 | V | extracted core |
| Mean output | 10 uA, 3.3 V | 1.1037 | 1.1046 | 1.1030 | V | extracted core |
| Mean output | 1 uA, 2.7 V | | 1.1054 | | V | extracted core |
| Error after production trim | 2.7 to 3.3 V, 1 to 10 uA, 5 samples a corner | -8.9 to -4.9 | -6.4 to +7.8 | -5.2 to +6.9 | mV | extracted core |
| Efficiency | 10 uA, 2.7 V | 66.1 | 62.6 | 56.5 | % | extracted core |
| Efficiency | 10 uA, 3.0 V | 60.4 | 57.8 | 53.1 | % | extracted core |
| Efficiency | 10 uA, 3.3 V | 56.0 | 54.0 | 49.7 | % | extracted core |
| Efficiency | 1 uA, 2.7 V | | 35.8 | | % | extracted core |
| Efficiency, model | 10 uA, 3.0 V | 60.6 | 57.7 | 52.5 | % | model |
| Ripple, peak to peak | 10 uA, 2.7 V | 16.2 | 15.8 | 14.9 | mV | extracted core |
| Ripple, peak to peak | 10 uA, 3.0 V | 24.2 | 17.9 | 19.0 | mV | extracted core |
| Ripple, peak to peak | 10 uA, 3.3 V | 23.1 | 23.7 | 24.7 | mV | extracted core |
| Ripple, peak to peak | 1 uA, 2.7 V | | 9.9 | | mV | extracted core |
| Bursts per call, most | 10 uA, 2.7 V | 2 | 2 | 2 | | extracted core |
| Bursts per call, most | 10 uA, 3.3 V | 1 | 1 | 1 | | extracted core |
| Start-up from zero to within 2% | 10 uA, corner supply, VIN ramped from 0 V in 1 us, timed from the start of the ramp | 28.1 | 23.1 | 20.2 | us | extracted core |
| Bias start-up, 10 us VIN ramp | corner supply | 7.1 | 5.5 | 3.5 | us | extracted core |
| Bottom plate of CFLY, lowest in start-up | 10 uA, corner supply | -0.14 | -0.17 | -0.21 | V | extracted core |
| Comparator release, 5 mV overdrive | corner supply | 224 | 159 | 104 | ns | extracted comparator |
| Phase 1 length | corner supply | 140.3 | 122.7 | 87.1 | ns | schematic |
| Dead time, entering and leaving phase 1 | corner supply | 7.8, 8.1 | 7.2, 7.5 | 7.2, 7.6 | ns | schematic |
| Clock edge to G2, longest, COMP from 20 ns before to 2 ns after the edge | corner supply | 10.5 | 9.4 | 9.2 | ns | schematic |
| Phase 1, shortest in those calls | corner supply | 137.3 | 123.3 | 86.6 | ns | schematic |

The corner supply is 2.7 V at slow, 3.0 V at tt and 3.3 V at fast. The model row is the model of
`gersc/model.py` with its parameters from the block decks of the same run. At tt, 3.0 V and 10 uA
the model bench of that run put the model 0.16 points below the transistors.

| Block | Area | Source |
|---|---|---|
| bias generator | 11,737 um2 | drawn |
| trim divider | 10,967 um2 | drawn |
| comparator | 2,404 um2 | drawn |
| flying capacitor | 6,659 um2 (81.6 um square) | schematic size, not drawn |

## Curves

Efficiency against load at the three supplies and corners, from the model with its parameters measured
by `make model-curves` on commit bdcf94f, with the converter runs of the CI run of 971d8bc as circles
(extracted core, same netlists):

![Efficiency against load](model_efficiency.png)

The output in regulation at tt, 3.0 V and 10 uA, converter bench of the CI run of 971d8bc:

![VOUT, COMP and G2 in regulation](converter_tt_3v0_10ua.png)

Start-up from zero with the bias generator at tt, 3.0 V and 10 uA, startup bench of the same run. The
output settles within 2% in 23.1 us:

![Start-up from zero](startup_tt.png)

Mean output against trim code at tt and 10 uA. The line is the model at 3.0 V from the block decks of
the CI run of 971d8bc, and the circles are converter runs at codes 0, 8 and 15 on commit bdcf94f
(`make datasheet-curves`, its converter runs at 6 jobs). The model sits 1 to 4 mV above the
transistors, and its step is 4.93 mV a code against 4.67 mV. The difference has not been traced:

![Mean output against trim code](trim_codes.png)

## Trim

The four TRIM pins select one of 16 taps of the divider string. Code 8 is mid-code, and each code
was designed to move the output by 5 mV. The converter bench at tt and 10 uA, run at codes 0, 8 and 15
on commit bdcf94f (core extracted), gives:

| Supply | Code 0 | Code 8 | Code 15 | Reach | Mean step |
|---|---|---|---|---|---|
| 2.7 V | 1.0652 V | 1.1009 V | 1.1341 V | -35.7 to +33.2 mV | 4.59 mV |
| 3.0 V | 1.0657 V | 1.1020 V | 1.1357 V | -36.3 to +33.7 mV | 4.67 mV |
| 3.3 V | 1.0684 V | 1.1046 V | 1.1368 V | -36.2 to +32.2 mV | 4.56 mV |

The step is smaller than designed because the mean sits about half a ripple above the comparator's
threshold, and the ripple grows as the output falls: 25.7 mV at code 0 against 18.0 mV at code 8
(3.0 V), so half of the difference takes 0.5 mV a code back from the lower codes. At code 15 and 2.7 V a 10 uA load takes up to 3 bursts a call (2.8 on average), close to the
most the converter can deliver at that supply.

`make trim-sweep` ran the production trim below on 70 mismatch samples that CI never runs (seed 7,
commit b479ab6, with the bias generator before its redraw, the clock before its gate and the trim's
check runs before the bench closed their windows; not rerun since). Every sample ends within 20 mV over 2.7 to 3.3 V and
1 to 10 uA, and one needs a second insertion. The page `doc/trim_sweep.md` lists each sample.

| Corner | Samples | Within 20 mV in at most 2 insertions | Second insertion | Worst error | Codes chosen |
|---|---|---|---|---|---|
| tt | 30 | 30 | 0 | +8.3 mV | 1 to 10 |
| slow | 20 | 20 | 1 | -8.7 mV | 0 to 10 |
| fast | 20 | 20 | 0 | +10.6 mV | 1 to 11 |

One slow sample took code 0, the end of the reach, so the untrimmed spread uses nearly all of the
reach on the low side. The codes chosen at tt spread with a standard deviation of 2.0 codes (about
9 mV at the output).

## Production trim

The trim runs once per die at 3.0 V and 27 C with a 10 uA load.

1. Program code 8 and measure the mean of VOUT over whole calls of the comparator (at least 6 us).
2. Compute the code that moves the mean to 1.0965 V, from the designed step of 5 mV a code. The aim
   sits 3.5 mV under 1.10 V, at the centre of the spread of the mean over 2.7 to 3.3 V and 1 to 10 uA.
3. Program that code and measure again. A result within 4 mV of the aim ends the trim.
4. Otherwise take the step from the two codes already measured (when they are at least 2 codes apart)
   and repeat steps 2 and 3 once. This is the second insertion.

The procedure is `gersc/trim.py`, and the sign-off runs it on mismatch samples at every corner
(`trim` bench). The first insertion uses the designed 5 mV step. The output moves 4.67 mV a code at
the mean (below), so a correction of n codes lands about 0.33 n mV short of its aim, 2.6 mV at 8
codes, and rounding adds up to half a step. When that leaves the first result outside the 4 mV
tolerance, the second insertion measures the step.

## Integration

- Decouple VOUT with 1 nF of cap_cmim next to the macro. The burst step is CFLY charge over this
  capacitance (10 to 22 mV), so less capacitance gives more ripple in proportion.
- Drive CLK rail to rail from VIN with edges of a few ns. The clock may run continuously. A stopped
  clock stops the bursts and the output decays with the load.
- VREF drives the gate of the comparator's input pair and draws no DC current. A source impedance up
  to 10 kohm was used in every bench.
- Tie each TRIM pin to VIN or VSS, directly or through up to 10 kohm. The pins are static and must not
  change while the converter runs.

## Idle current

The input current with no load, averaged over two whole burst periods (noload bench, extracted
core, code 8):

| Corner | Supply | Input current | Run |
|---|---|---|---|
| typical, 27 C | 3.3 V | 0.56 uA | CI run of 8dc0142 |
| slow, 0 C | 2.7 V | 0.37 uA | `signoff sim` on commit bdcf94f |
| slow, 0 C | 3.3 V | no figure: only two bursts in the 450 us run, and two whole periods need three | `signoff sim` on commit bdcf94f |
| fast, 70 C | 2.7 V | 0.97 uA | `signoff sim` on commit 8dc0142 |
| fast, 70 C | 3.3 V | 1.002 uA | `signoff sim` on commit bdcf94f |

The specification holds the idle current to 1.0 uA at the typical corner. At the fast corner and
70 C the macro idles at 1.002 uA at 3.3 V, just above that limit. Before the clock gate the typical corner
idled at 0.66 uA and the fast one at 1.11 uA. On commit bdcf94f the run at fast and 2.7 V stopped in
ngspice at 18.1 us; the wire estimate that mended it (phase generator failure notes) adds no
current at rest.

## Not characterised

- Temperatures other than 0 C (slow corner), 27 C (typical) and 70 C (fast corner), and their
  crossings with the other process and passive corners, except the block benches of `doc/crossings.md`.
- Loads below 1 uA or above 10 uA, load steps faster than the 2 us spacing of the trim bench, and
  supply steps.
- Clock frequencies other than 2 MHz and references other than 0.6 V.
- The phase generator and power stage as drawn layouts. Every converter figure uses their schematics
  with estimated wire loads.
- Comparator noise as a waveform. The noise figure is an estimate from `.noise` at the DC trip.
- The phase-1 timer at the crossings of slow MOS with best-case passives and fast MOS with worst-case
  passives, where it runs 73 and 185 ns against 80 to 150 ns (open item `crossing_phase1_length`).
  Phase 1 is also shorter than 80 ns at the fast corner (ff, 70 C, best-case passives) with 2.7 V
  in, where the converter still meets its rows at 2.7 V.
