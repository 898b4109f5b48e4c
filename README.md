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
in parallel with the output, which is also the rest state. The bias generator is built from demand,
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

The figures below come from `bash .ci/run` on a clean clone of commit ae7844b (42 minutes on 8
cores, 279 CPU-minutes of ngspice analysis), whose verdict for the converter is SIGNOFF PASS. In
every converter bench the comparator, the bias generator and the divider are their extracted
layouts, and the phase generator and power stage are schematics with estimated wire loads, so
signoff reports the rows as met on the schematic. Corners are typical (tt, 3.0 V, 27 C), slow (ss,
2.7 V, 0 C, rhigh and MIM worst case) and fast (ff, 3.3 V, 70 C, best case), and the supply of a row
overrides the corner's where the row names one. The datasheet (`doc/datasheet.md`) gives the same
run's figures at each corner and supply, with the curves and the production trim.

| Row | Limit | Figure | Worst case | Margin | Status |
|---|---|---|---|---|---|
| Mean output at mid-code, tt, 3.0 V, 10 uA | 1.0625 to 1.1425 V | 1.1020 V | | 40 mV | met |
| Mean output at mid-code, every corner, 2.7 and 3.3 V, 10 uA | 1.0625 to 1.1425 V | 1.0999 to 1.1046 V | fast, 2.7 V | 37 mV | met |
| Efficiency, tt, 3.0 V, 10 uA | at least 55% | 57.7% | | 2.7 points | met |
| Efficiency, 3.0 V, 10 uA, core extracted | at least 52% | 52.9% (fast) to 60.2% (slow), 57.7% (tt) | fast | 0.9 points | met |
| Efficiency, tt, 2.7 V, 1 uA (stretch) | at least 40% | 33.9% | | -6.1 points | missed |
| Idle current, tt, 3.3 V, no load | at most 1.0 uA | 0.66 uA | | 0.34 uA | met |
| Ripple, every corner, 2.7 and 3.3 V, 10 uA | at most 50 mV | 14.9 to 24.7 mV | fast, 3.3 V | 25 mV | met |
| Ripple, tt, 3.0 V, 10 uA (stretch) | at most 30 mV | 18.0 mV | | 12.0 mV | met |
| Start-up from zero to within 2%, 10 uA | at most 50 us | 20.0 to 27.8 us | slow | 22 us | met |
| Bias start-up, 10 us and 1 ms ramps | at most 10 us | 0 to 7.1 us | slow, 10 us ramp | 2.9 us | met |
| Error after trim, 2.7 to 3.3 V, 1 to 10 uA, 15 samples | within 20 mV | -10.2 to +7.7 mV | slow sample 1 | 9.8 mV | met |
| Trim insertions, 15 samples | at most 2 | 1 in every sample | | 1 | met |
| Model against transistors, tt, 3.0 V, 10 uA | within 4 points | -0.17 points | | 3.8 points | met |
| Model efficiency, 3.0 V, 10 uA (own row) | at least 52% | 52.4% (fast) to 60.4% (slow) | fast | 0.4 points | met |
| Bursts per call, 2.7 and 3.3 V, 10 uA (own row) | at most 2 | 1 to 2 | every corner, 2.7 V | 0 | met |
| Bottom plate of CFLY during start-up (own row) | at least -0.3 V | -0.21 to -0.14 V | fast | 0.09 V | met |
| Comparator release, 5 mV overdrive (own row) | at most 250 ns | 104 to 224 ns | slow | 26 ns | met |
| FB settling to 95% of a step (own row) | at most 100 ns | 2.1 to 2.2 ns | fast | 98 ns | met |
| Phase 1 length (own row) | 80 to 150 ns | 87.0 to 140.3 ns | fast | 7.0 ns | met |
| Bias loop overshoot on a step (own row) | at most 10% | under 0.007% | | | met |

The four planted faults are caught. The drawn blocks' own configurations pass (comparator, bias
generator and divider, zero DRC errors, LVS match, rows on their extracted netlists). The efficiency
steps are in `doc/efficiency.md`. The one open item, the phase-1 timer at the crossings of the
specification's ranges, is listed with its reason in `signoff/pending`.

`make trim-sweep` ran the production trim on 70 further mismatch samples (30 at tt, 20 at slow and
20 at fast, seed 7, commit b479ab6 with the bias generator before its redraw). Every one ends within
20 mV in at most two insertions, with errors from -8.7 to +10.6 mV and one sample at slow needing
the second insertion (`doc/trim_sweep.md`).

The light-load row, a stretch row, stays at 33.9%. A clock that reaches the request latch only while
COMP or the request is high took it to 35.8% at tt, 2.7 V and 1 uA and the idle current to 0.56 uA,
with the request still taken cleanly on an edge, but it changes the latch of the plan and was not put
into the product without a reading of that change (`doc/failures/light_load.md`). The waveform below
is the typical converter run of the ae7844b run (extracted core, tt, 3.0 V, 10 uA, code 8).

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
| model | 60.4% | 57.5% | 52.4% |
| transistors | 60.2% | 57.7% | 52.9% |

Both lines come from the clean-clone CI run of ae7844b (`model_blocks` and `efficiency_extracted`),
whose model bench gave a difference of -0.17 points at tt. The runs of be98c2d, before the bias
generator was redrawn, and of ea22ce4, with its first compact cut, gave the same figures to the digits
shown. At 2.7 and 3.3 V the model's curves are
compared with the converter runs of be98c2d in `doc/model.md`.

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
outside CI (about an hour on 8 cores), and writes every sample to `doc/trim_sweep.md`. With the model
benches, clean-clone runs of `.ci/run` took 25.8, 30.3 and 26.6 minutes on 8 cores. With the compact
bias generator's first cut, whose extraction held 98 rhigh units, the runs of ea22ce4 and 96671e0
took 41 and 33.5 minutes (259 and 215 CPU-minutes). With each of its resistors one bent device, a whole
converter run takes a quarter less CPU time, and the runs of d0cdf20 and ae7844b took 34.7 and 42.1
minutes (220 and 279 CPU-minutes) with the same figures in every row, the second on a machine that
ran the same decks 27% slower. The aim of 30 minutes is missed on this machine (`doc/cputime.md`).

## Tools

The project needs `signoff`, the sign-off command, with ngspice, xschem, Magic, the klayout Python
module (`$PYTHON_EXE`) and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` builds everything from source, runs `make test` and then
`signoff run` on each configuration in `signoff/`: `gersc.toml` for the whole converter and one
analog configuration for each drawn block. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, with its reason.

The macro has no synthesised logic: the phase generator's latch, timer and gates are hv
transistors, and the trim code comes in on static pins. There is therefore no logic bench, no
OpenROAD flow and no logic fault. The planted faults are three in circuits (the bias generator's
start-up capacitor tied to ground, a dead-time slip in the phase generator, and a top switch drawn
ten times wide, which moves the model's drive and plate charge and fails the model's own efficiency
row) and one in the layout (the PBIAS track moved beside the precharge node without its shield).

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
