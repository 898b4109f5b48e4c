# Loss and error model

The model in `gersc/model.py` predicts the converter's efficiency, mean output, ripple and trim reach
from figures measured on its blocks. `gersc/characterise.py` measures those figures with five short
decks at the corner of the sign-off run, on the same netlists as the converter benches (comparator,
bias generator and divider extracted, phase generator and power stage as schematics with estimated
wire loads). The `model_blocks` bench runs the block decks and the model at every corner, and the
`model` bench also runs the whole converter at tt, 3.0 V and 10 uA and prints both efficiencies.

## Equations

One burst moves the flying charge q = s CFLY (VIN - 2 VOUT) from VIN into CFLY and again from CFLY
into VOUT. CT swings from VOUT to VIN and back, so its capacitance to ground C_top draws
C_top (VIN - VOUT) from VIN and returns it to VOUT. CB swings from 0 to VOUT and back, so C_bottom
takes C_bottom VOUT from the output and dumps it to ground. Per burst:

- charge from VIN into the stage: q + C_top (VIN - VOUT)
- charge into VOUT: 2 q + C_top (VIN - VOUT) - C_bottom VOUT

The burst rate f_b follows from the charge balance at VOUT, with the load and the divider string:
f_b = (I_load + VOUT / R_string) / (charge into VOUT). The input power is the output power plus these
losses:

| Term | Power |
|---|---|
| charge sharing (the 2 VOUT / VIN bound) | f_b q (VIN - 2 VOUT) |
| top plate | f_b C_top (VIN - VOUT)^2 |
| bottom plate | f_b C_bottom VOUT^2 |
| drive | VIN f_b Q_drive |
| clock input between calls, every edge | VIN f_clk Q_clock |
| bias generator | VIN I_bias |
| comparator | VIN (I_comp + f_call Q_call) |
| divider string | VOUT^2 / R_string |

I_comp is the comparator's current with COMP low, moved towards its current with COMP high for the
share of time that a call keeps COMP high. Q_call is the comparator's charge above its quiescent
current over one trip on the 10 uA droop and one release at 5 mV overdrive, plus the crowbar of the
request latch's input and the clock gate's switching on both COMP edges. The clock reaches the
phase generator's buffers only while a call is made or held, so Q_clock is what the gate draws
between calls (0.34 fC a period at tt), and the buffers' charge during a call falls into Q_drive.

The output sits at the comparator's threshold (VREF + offset) / ratio(code). After the trip it droops
at (I_load + I_string) / 1 nF until the burst has landed, half a clock period plus 220 ns on average,
then steps by the burst charge. The mean is the middle of that sawtooth, and the ripple adds the
droop of a whole clock period. A call takes one more burst for each clock period that the landing
plus the comparator's release (interpolated in its overdrive after the step) overruns.

## Block decks

| Deck | What it measures |
|---|---|
| `model_divider` | FB over VOUT at each code (DC), string current at 1.10 V |
| `model_comparator_slow` | offset, trip edge of Z and currents of the comparator and bias generator, on a 1 mV/us droop at VOUT |
| `model_comparator_steps` | trip on a 10 mV/us droop, release after steps to 2, 5 and 10 mV overdrive, charge of a call |
| `model_comparator_noise` | noise at the DC trip (below) |
| `model_stage` | phase generator charge per clock period and per burst, stage charge from VIN and into a held 1.10 V VOUT, three bursts |
| `model_plates` | CFLY, C_top and C_bottom from the charge of 0.2 V ramps of VOUT and VIN with the switches held in five states |

The share s comes from the stage deck's charge into VOUT. It is 1.00 to 1.02 because CFLY is measured
at 1.0 to 1.2 V across it and the MIM's capacitance grows a little with the 1.9 V it sees in phase 1.
The stage's input charge that the equations give from s, C_top and C_bottom agrees with the deck's own
within 0.3% at every corner (`model_blocks` in the clean-clone CI run of be98c2d, 3.0 V).

## Agreement with the transistors

The transistor figures below come from the clean-clone CI run of commit 971d8bc (`bash .ci/run`,
converter and efficiency benches, phase generator and power stage as schematics, core extracted).
The model's at 3.0 V come from `model_blocks` in the same run, those at 2.7 and 3.3 V from
`make model-curves` on commit bdcf94f, with the same netlists.

| 10 uA | slow | tt | fast |
|---|---|---|---|
| 2.7 V, model / transistors | 64.4% / 66.1% | 61.2% / 62.6% | 55.0% / 56.5% |
| 3.0 V, model / transistors | 60.6% / 60.4% | 57.7% / 57.8% | 52.5% / 53.2% |
| 3.3 V, model / transistors | 56.1% / 56.0% | 53.5% / 54.0% | 48.9% / 49.7% |
| 3.0 V, input power, model / transistors | 18.23 / 17.76 uW | 19.14 / 19.15 uW | 21.00 / 20.61 uW |

At tt, 2.7 V and 1 uA the model gives 35.6% against 35.8%. Every point lies within 1.7 points, and
the model reads low at 2.7 V by 1.4 to 1.7 points. Before the clock gate (CI run of be98c2d) the
points lay within 1.4 points, with 33.8% against 33.9% at 1 uA. The transistors' figure itself moves by up to
about 0.8 point with the window, because the energy on the decoupling at the window's ends counts as
delivered and the output at a burst start varies by up to 5 mV with the call's phase against the
clock.

The model bench at tt gives a difference of -0.17 points in that run. Its converter run gives
1.1020 V mean output, 18.0 mV ripple, one burst a call and 19.20 uW of input power, against
1.1043 V, 23.1 mV, one burst and 19.20 uW from the model. The model places the mean 2 mV high and
its ripple 5 mV high, because it takes the threshold from a slow droop and lets the output droop for
half a clock period on average before the burst lands, while the converter trips on a 10 mV/us droop
a little earlier in the period. At 2.7 V the model gives one burst a call where the converter takes
two, because it knows only the release after a step and not the slow trip that precedes it.

The losses at tt, 3.0 V, 10 uA (model, `model_blocks` of the CI run of be98c2d before the clock
gate, and of 971d8bc with it):

| Term | Before the gate | With the gate |
|---|---|---|
| charge sharing | 4.01 uW | 4.01 uW |
| comparator | 1.79 uW | 1.90 uW |
| drive | 1.57 uW | 1.66 uW |
| bias generator | 0.28 uW | 0.28 uW |
| clock input and buffers between calls | 0.26 uW | 0.002 uW |
| divider string | 0.11 uW | 0.11 uW |
| top and bottom plates | 0.14 uW | 0.14 uW |

The gate moves about 0.1 uW of the clock's charge into each call, where the buffers still switch
(drive) and the enable opens and closes (comparator, through Q_call), and removes the rest. With it
the model bench of the CI run of 971d8bc gives a difference of -0.16 points at tt, 3.0 V and 10 uA.

`doc/model_efficiency.png` shows efficiency against load from 1 to 10 uA at 2.7, 3.0 and 3.3 V at
each corner (`make model-curves`), with the converter runs of that CI run as circles.

![Model efficiency against load](model_efficiency.png)

## Comparator noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's
noise is an estimate. The comparator's gain is too high for an operating point at its trip, so in the
noise deck a bench servo with a filter corner near 1e-10 Hz holds Y at the decision stage's level
(about 0.7 V below VIN) through VOUT, with the bias generator and the divider in place. `.noise`
then runs from the reference input to Y, and the integrated output noise is divided by the gain at
10 Hz, so the comparator's own response sets the band. The figure is compared with the distance that
FB moves while the trip edge of Z is in progress (20% to 80% of VIN) on the slowest droop, 1 mV/us at
VOUT (1 uA into 1 nF). A second figure integrates only above 1/(2 pi t_edge), the noise that can
change within one trip edge. The figures come from `model_blocks` in the CI run of be98c2d.

| Slowest droop, 3.0 V | slow | tt | fast |
|---|---|---|---|
| noise at FB, rms, 10 Hz to 10 GHz (estimate) | 77 uV | 100 uV | 154 uV |
| the same above 1/(2 pi t_edge) (estimate) | 4.8 uV | 8.7 uV | 71 uV |
| trip edge of Z, t_edge | 178 ns | 150 ns | 221 ns |
| FB travel during the edge | 97 uV | 82 uV | 120 uV |
| whole-band noise over travel | 0.79 | 1.21 | 1.28 |
| noise above the edge rate over travel | 0.05 | 0.11 | 0.59 |

The comparator's gain to Y at 10 Hz is 1,900 at fast and 16,000 to 37,000 at tt and slow, with a
first pole near 100 kHz, so most of its noise lies below 1 MHz. At tt and fast the whole-band noise
is larger than the travel, so by that measure extra edges on COMP are to be expected in silicon, and
the decision stage would need hysteresis or regeneration that ngspice runs through. Noise that slow
moves the trip instant from call to call but hardly changes within one edge. The part that can
change within the edge is a tenth of the travel or less at slow and tt, and 0.59 of it at fast. We
read the second figure as the one that decides chatter, with the caveat that both are estimates from
a linearised operating point, and the fast corner has the least margin.
