# Gersc

Gersc is a hard macro for IHP SG13G2. It is a 2:1 series-parallel switched-capacitor step-down
converter that turns a 2.7 to 3.3 V cell into a trimmed 1.10 V rail for a sensor front end, at
1 to 10 uA, under pulse-frequency control from a 2 MHz clock and a 0.6 V reference.

```
 VIN ─┬──────────────┬───────────────┬────────────────────────┐
      │              │               │                        │
  ┌───┴────┐ PBIAS ┌─┴──────────┐  ┌─┴────────┐ G1B..G4 ┌──────┴──────┐
  │bias_gen├──┬───►│ comparator ├─►│phase_gen ├────────►│ power_stage ├──► VOUT
  └────────┘  │NCAS└──▲──────▲──┘  └──▲──▲────┘  COMP   │ S1..S4, CFLY│     │
              │       │VREF  │FB      │  │CLK           └─────────────┘     │
              └───────┼──────┼────────┘  │                                  │
                      │      │     ┌─────┴─────┐                            │
                      │      └─────┤  divider  │◄───────────────────────────┘
                                   └─────▲─────┘
                                     TRIM[3:0]
```

A continuous-time comparator watches the divided output against VREF. On a rising clock edge
the phase generator fires one charge burst if the comparator calls for one: phase 1 puts the
10 pF flying capacitor in series with the output from VIN for about 100 ns, then phase 2 puts it
in parallel with the output, which is also the rest state. The clock reaches the request latch only
while COMP or a held request is high, so between calls nothing in the macro switches but the gate
pair on CLK. The bias generator is built from demand,
with one leg per consumed rail (Bias Construction, rail kinds): a diode-connected PMOS master for
PBIAS and a diode-connected NMOS on an rhigh floor resistor for the comparator's cascode rail NCAS.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VIN | supply | 2.7 to 3.3 V | the cell, which powers every block but the divider string |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 1.10 V | regulated rail, 1 to 10 uA, 1 nF of cap_cmim decoupling outside the macro |
| CLK | input | 0 to VIN | 2 MHz clock |
| VREF | input | 0.6 V | reference, gate input |
| TRIM0..TRIM3 | input | 0 to VIN, static | trim code, 5 mV a code, code 8 at mid-code |

## Results

The figures below come from `bash .ci/run` on a clean clone of commit 8dc0142 (44 minutes on 8
cores of a machine that ran the same converter decks 1.65 times slower than in the run of d0cdf20,
296 CPU-minutes of ngspice analysis), whose verdict for the converter is SIGNOFF PASS. In
every converter bench the comparator, the bias generator and the divider are their extracted
layouts, and the phase generator and power stage are schematics with estimated wire loads, so
signoff reports the rows as met on the schematic. Corners are typical (tt, 3.0 V, 27 C), slow (ss,
2.7 V, 0 C, rhigh and MIM worst case) and fast (ff, 3.3 V, 70 C, best case), and the supply of a row
overrides the corner's where the row names one. The datasheet (`doc/datasheet.md`) gives the same
run's figures at each corner and supply, with the curves and the production trim.

| Row | Limit | Figure | Worst case | Margin | Status |
|---|---|---|---|---|---|
| Mean output at mid-code, tt, 3.0 V, 10 uA | 1.0625 to 1.1425 V | 1.1020 V | | 40 mV | met |
| Mean output at mid-code, every corner, 2.7 and 3.3 V, 10 uA | 1.0625 to 1.1425 V | 1.0998 to 1.1046 V | fast, 2.7 V | 37 mV | met |
| Efficiency, tt, 3.0 V, 10 uA | at least 55% | 57.8% | | 2.8 points | met |
| Efficiency, 3.0 V, 10 uA, core extracted | at least 52% | 53.1% (fast) to 60.4% (slow), 57.8% (tt) | fast | 1.1 points | met |
| Efficiency, tt, 2.7 V, 1 uA (stretch) | at least 40% | 35.8% | | -4.2 points | missed |
| Idle current, tt, 3.3 V, no load | at most 1.0 uA | 0.56 uA | | 0.44 uA | met |
| Ripple, every corner, 2.7 and 3.3 V, 10 uA | at most 50 mV | 14.9 to 24.7 mV | fast, 3.3 V | 25 mV | met |
| Ripple, tt, 3.0 V, 10 uA (stretch) | at most 30 mV | 17.9 mV | | 12.1 mV | met |
| Start-up from zero to within 2%, 10 uA, VIN ramped from 0 V in 1 us, timed from the start of the ramp | at most 50 us | 20.2 to 28.1 us | slow | 22 us | met |
| Bias start-up, 10 us and 1 ms ramps | at most 10 us | 0 to 7.1 us | slow, 10 us ramp | 2.9 us | met |
| Error after trim, 2.7 to 3.3 V, 1 to 10 uA, 15 samples | within 20 mV | -8.9 to +7.8 mV | slow sample 5 | 11.1 mV | met |
| Trim insertions, 15 samples | at most 2 | 1 in every sample | | 1 | met |
| Model against transistors, tt, 3.0 V, 10 uA | within 4 points | -0.16 points | | 3.8 points | met |
| Model efficiency, 3.0 V, 10 uA (own row) | at least 52% | 52.5% (fast) to 60.6% (slow) | fast | 0.5 points | met |
| Bursts per call, 2.7 and 3.3 V, 10 uA (own row) | at most 2 | 1 to 2 | every corner, 2.7 V | 0 | met |
| Bottom plate of CFLY during start-up (own row) | at least -0.3 V | -0.21 to -0.14 V | fast | 0.09 V | met |
| Comparator release, 5 mV overdrive (own row) | at most 250 ns | 104 to 224 ns | slow | 26 ns | met |
| FB settling to 95% of a step (own row) | at most 100 ns | 2.1 to 2.2 ns | fast | 98 ns | met |
| Phase 1 length (own row) | 80 to 150 ns | 87.1 to 140.3 ns | fast | 7.1 ns | met |
| Bias loop overshoot on a step (own row) | at most 10% | under 0.007% | | | met |
| Request sampling, COMP from 20 ns before to 2 ns after an edge (own rows) | every call 1 or 2 bursts, none outside a call, G2 within 20 ns of an edge, phase 1 at least 80 ns | 2 bursts at most, none lost or stray, 9.2 to 10.5 ns, 86.6 ns shortest | fast | 9.5 ns, 6.6 ns | met |

The five planted faults are caught. The drawn blocks' own configurations pass (comparator, bias
generator and divider, zero DRC errors, LVS match, rows on their extracted netlists). The efficiency
steps are in `doc/efficiency.md`. The one open item, the phase-1 timer at the crossings of the
specification's ranges and at the fast corner with 2.7 V in, is listed with its reason in
`signoff/pending`.

`make trim-sweep` ran the production trim on 70 further mismatch samples (30 at tt, 20 at slow and
20 at fast, seed 7, commit b479ab6 with the bias generator before its redraw, the clock before its
gate and the trim's runs before the bench closed their windows; not rerun since). Every one ends within
20 mV in at most two insertions, with errors from -8.7 to +10.6 mV and one sample at slow needing
the second insertion (`doc/trim_sweep.md`).

The phase generator's clock reaches its request latch only while COMP or a held request is high
(design review, "Review of the gated request clock"). The light-load row, a stretch row, rose from
33.9% to 35.8% with it and is still missed, and the idle current fell from 0.66 to 0.56 uA
(`doc/failures/light_load.md`). The waveform below is the typical converter run of the 971d8bc run
(extracted core, tt, 3.0 V, 10 uA, code 8).

![VOUT, COMP and G2 at the typical corner](doc/converter_tt_3v0_10ua.png)

## Model

`gersc/model.py` is the converter's loss and error model: charge sharing (the 2 VOUT / VIN bound),
top and bottom plates, drive, clock buffers, bias generator, comparator and divider string, with the
comparator's offset, the divider's ratio at each code and the release time after a burst for the
mean output, ripple and trim reach. `gersc/characterise.py` measures its parameters in five block
decks at the sign-off's corner (the `model_blocks` bench, every corner), and the `model` bench also
runs the whole converter at tt, 3.0 V and 10 uA and prints the difference (row `model_agreement`).
The equations, the decks and the agreement at each corner are in `doc/model.md`, and
`make model-curves` draws efficiency against load from 1 to 10 uA at 2.7, 3.0 and 3.3 V at each
corner (`doc/model_efficiency.png`).

| 3.0 V, 10 uA, core extracted | slow | tt | fast |
|---|---|---|---|
| model | 60.6% | 57.7% | 52.5% |
| transistors | 60.4% | 57.8% | 53.1% |

Both lines come from the clean-clone CI run of 8dc0142 (`model_blocks` and `efficiency_extracted`),
whose model bench gave a difference of -0.16 points at tt. Before the clock gate, the run of ae7844b
gave 60.4%, 57.5% and 52.4% for the model and 60.2%, 57.7% and 52.9% for the transistors. At 2.7 and
3.3 V the model's curves are compared with the converter runs of be98c2d in `doc/model.md`.

The comparator's noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the model takes `.noise` at the comparator's DC trip, integrated over the
comparator's own band, and compares it with the distance FB moves during the trip edge on the
slowest droop (1 uA into 1 nF). Over the whole band the ratio is 0.79, 1.21 and 1.28 at slow, tt and
fast. Above the frequency whose period is 2 pi times the edge, which is the noise that can change
within one edge, it is 0.05, 0.11 and 0.59.

## Layout

The comparator, the bias generator and the trim divider are the drawn core. Each is one Magic Tcl
script in `layout/` that places the kit's device generators and wires them, and each has its own
analog configuration (`signoff/comparator.toml`, `signoff/bias_gen.toml`, `signoff/divider.toml`)
with zero DRC errors, an LVS match and a row on its extracted netlist. The converter benches simulate
all three extracted.

| Block | Area | Matching |
|---|---|---|
| bias generator | 11,737 um2 | K = 8 pair in units around M3, mirror devices side by side, each resistor one bent rhigh device of seven equal fingers, a dummy at both ends of each array |
| divider | 10,967 um2 | equal units in string order with a dummy at both ends |
| comparator | 2,404 um2 | input pair common-centroid with dummies, mirror and cascodes interdigitated |

The latch-up rule LU.b and the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR are rules of
the kit's KLayout decks, which signoff's DRC runs on every drawn block. The project writes no script
of its own that repeats them, so they are judged only by the `drc` item of each block's
configuration.

![Drawn core: comparator, bias generator, divider](doc/core_layout.png)

## Use

The converter at the typical corner, with its figures:

    make bench BENCH=converter CORNER=tt

The tests:

    make test

`make netlist` types out the divider's schematic from its script in `tools/` and netlists every cell
into `build/netlist/`. The other four leaf cells are edited in xschem, and `xschem/gersc.sym` places
the whole macro in an integrator's schematic (`doc/datasheet.md`).
`make layout` runs the Magic scripts in `layout/` into `build/layout/`, and `make plot-layout`
draws `doc/core_layout.png` from them. `make signoff` runs the whole sign-off of the converter, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges,
outside CI (results in `doc/crossings.md`). `make model-curves` runs the model's block decks at
every corner and supply, outside CI, and draws `doc/model_efficiency.png`. `make plot` and
`make datasheet-curves` draw the datasheet's other curves from the last sign-off. `make trim-sweep` runs
the production trim on 30 mismatch samples at tt and 20 each at slow and fast with a seed of its own,
outside CI (about an hour on 8 cores), and writes every sample to `doc/trim_sweep.md`.

CI aims at 30 minutes. The clean-clone runs of d0cdf20 and ae7844b took 34.7 and 42.1 minutes
(220 and 279 CPU-minutes) with the same figures in every row, and the run of df1ebae on the CI machine
took 34.6 minutes. The clock gate and the trim runs that end at the call closing their last window
took a typical trim sample from 744 to 544 s of CPU, both trims run at the same time on one machine.
The run of 971d8bc took 45.7 minutes here (390 CPU-minutes), on a machine that ran the unchanged
converter decks 1.85 times slower than in the run of d0cdf20, with each trim sample's two checks run
side by side, which this machine turned out to punish (`doc/cputime.md`). With the checks one after
the other, the run of 8dc0142 took 44.0 minutes (296 CPU-minutes, the trim 7,871 s against 12,566 s)
on the same machine, which then ran the converter decks 1.65 times slower than in the run of d0cdf20.
Whether the aim is met is not shown by a run on this machine.

## Tools

The project needs `signoff`, the sign-off command, with ngspice, xschem, Magic, the klayout Python
module (`$PYTHON_EXE`) and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` builds everything from source, runs `make test` and then
`signoff run` on each configuration in `signoff/`: `gersc.toml` for the whole converter and one
analog configuration for each drawn block. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, with its reason.

The macro has no synthesised logic: the phase generator's latch, timer and gates are hv
transistors, and the trim code comes in on static pins. There is therefore no logic bench, no
OpenROAD flow and no logic fault. The planted faults are four in circuits (the bias generator's
start-up capacitor tied to ground, a dead-time slip in the phase generator, a top switch drawn
ten times wide, which moves the model's drive and plate charge and fails the model's own efficiency
row, and a clock gate that takes the held request in place of COMP, which loses every sampled call)
and one in the layout (the PBIAS track moved beside the precharge node without its shield).

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells edited in xschem, the divider typed out from its device list in `tools/`; `gersc.sym`, the macro's symbol |
| `layout/` | Magic Tcl scripts of the drawn core: comparator, bias generator, divider |
| `spice/gersc.spice` | hand-written top level |
| `benches/` | ngspice testbenches, one per figure group |
| `gersc/` | measurements, production trim, loss model and its block decks, CPU-time report, in Python |
| `tests/` | pytest tests of the measurements, the trim and the model; planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, model, efficiency steps, CPU time of the sign-off, design failure notes, plots |
