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

RESULTS_TABLE

## Use

The converter at the typical corner, with its figures:

    make bench BENCH=converter CORNER=tt

The tests:

    make test

`make netlist` types out the schematics from `tools/` and netlists them into `build/netlist/`.
`make signoff` runs the whole sign-off, which takes most of an hour on 8 cores.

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
