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

Every figure below comes from the schematic netlists (with estimated wire loads), in the full
`signoff run signoff/gersc.toml` of this version. Corners are typical (tt, 3.0 V, 27 C), slow
(ss, 2.7 V, 0 C, rhigh and MIM worst case) and fast (ff, 3.3 V, 70 C, best case), and the supply of a
row overrides the corner's where the row names one.

| Row | Limit | Figure (schematic) | Worst case | Status |
|---|---|---|---|---|
| Mean output at mid-code, tt, 3.0 V, 10 uA | 1.0625 to 1.1425 V | 1.0971 V | | met |
| Mean output at mid-code, every corner, 2.7 and 3.3 V, 10 uA | 1.0625 to 1.1425 V | 1.0960 to 1.0982 V | fast, 2.7 V | met |
| Efficiency, tt, 3.0 V, 10 uA | at least 55% | 56.4% | | met |
| Efficiency with the core extracted | at least 52% | | | not built |
| Efficiency, tt, 2.7 V, 1 uA (stretch) | at least 40% | 34.1% | | missed |
| Idle current, tt, 3.3 V, no load | at most 1.0 uA | 0.62 uA | | met |
| Ripple, every corner, 2.7 and 3.3 V, 10 uA | at most 50 mV | 16.1 to 25.9 mV | fast, 3.3 V | met |
| Ripple, tt, 3.0 V, 10 uA (stretch) | at most 30 mV | 20.9 mV | | met |
| Start-up from zero to within 2%, 10 uA | at most 50 us | 18.3 to 27.1 us | slow | met |
| Bias start-up, 10 us and 1 ms ramps | at most 10 us | 0 to 3.7 us | slow, 10 us ramp | met |
| Error after trim, 2.7 to 3.3 V, 1 to 10 uA, 3 corners by 5 samples | within 20 mV | -3.0 to +7.6 mV in 14 samples | tt sample 3 | open, tt sample 5 gives no figure (its operating point fails) |
| Trim insertions | at most 2 | 1 or 2 in 14 samples | slow sample 1 | open, as above |
| Model against transistors | within 4 points | | | not built |
| Bursts per call, 2.7 and 3.3 V, 10 uA (own row) | at most 2 | 1 to 3 | tt and slow, 2.7 V | missed |
| Bottom plate of CFLY during start-up (own row) | at least -0.3 V | -0.21 to -0.15 V | fast | met |
| Comparator release, 5 mV overdrive (own row) | at most 250 ns | 98 to 203 ns | slow | met |
| FB settling to 95% of a step (own row) | at most 100 ns | 2.1 ns | slow | met |
| Phase 1 length (own row) | 80 to 150 ns | 84.6 to 125.4 ns | fast | met |
| Dead times (own rows) | 5 to 15 ns | 7.2 to 8.1 ns | tt | met |
| S2 before S1, S4 before S3 (own rows) | at least 0.5 ns | 1.01 to 1.20 ns | fast | met |

The open and unbuilt items are listed with their reasons in `signoff/pending`. The waveform below
is the typical converter run of the same sign-off (schematic, tt, 3.0 V, 10 uA, code 8).

![VOUT, COMP and G2 at the typical corner](doc/converter_tt_3v0_10ua.png)

## Use

The converter at the typical corner, with its figures:

    make bench BENCH=converter CORNER=tt

The tests:

    make test

`make netlist` types out the schematics from `tools/` and netlists them into `build/netlist/`.
`make signoff` runs the whole sign-off, which took about 40 minutes on 8 cores (about 310 minutes
of CPU, three quarters of it in the trim bench).

## Tools

The project needs `signoff`, the sign-off command, with ngspice, xschem and the IHP SG13G2 PDK
under `$PDK_ROOT`. `.ci/run` builds everything from source, runs `make test` and then
`signoff run` on each configuration in `signoff/`. The last line of a sign-off run is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, with its reason.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, typed out from the device lists in `tools/` |
| `spice/gersc.spice` | hand-written top level |
| `benches/` | ngspice testbenches, one per figure group |
| `gersc/` | measurements, production trim and CPU-time report, in Python |
| `tests/` | pytest tests of the measurements and the trim |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failure notes |
