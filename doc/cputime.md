# CPU time of the sign-off

## With the gated clock and the bench's own windows

Two changes bring the CPU time down.

- The phase generator's clock buffers switch only during a call (design review, "Review of the gated
  request clock"). Between calls ngspice then has no clock edge to follow inside the macro, which
  pays off wherever the output is quiet. Timed side by side on one core each, with the netlists of
  the sign-off before and after the gate: the 3.3 V check run of slow trim sample 1, 192.3 s against
  153.3 s; the converter at tt, 2.7 V and 1 uA, 260.6 s against 211.1 s; the converter at tt, 3.0 V
  and 10 uA, 382.9 s against 374.7 s, where the bursts set the steps.
- Each trim run ends at the call that closes its last window, and the light load steps when the
  output comes within 4 mV of the last trip once the heavy window has closed. Bench elements find the
  calls as the analysis does (Converter and benches failures, "The light window after a load step at
  a call"). The 3.0 V runs end about 2.8 us sooner, and the check runs no longer wait up to one light
  period for their first light call.

Typical trim sample 1, run at the same time as the trim before these changes on one machine (ungated
netlist, runs one after the other):

| | Before | After |
|---|---|---|
| code, insertions, error | 3, 1, +4.43 mV | 2, 1, -8.09 mV |
| simulated run lengths | 16.9, 16.9, 34.6 and 48.1 us | 12.6, 13.6, 22.6 and 36.6 us |
| CPU time | 744 s | 544 s |

The code differs by one: the mid-code mean with the gate is 0.9 mV higher (24.60 against 23.74 mV
above 1.10 V), which crosses a rounding boundary of the code. With the same code and the netlist before
the gate, the new windows gave the same means as the old ones within 0.1 mV at 3.0 V and at 10 uA, and
within 0.8 mV at 1 uA (slow sample 1, code 2).

The start-up run ends at 50 us instead of 60 us. Cut at 50 us, the runs of the CI run of b27db87 give
start-up times of 23.11, 28.14 and 20.17 us at tt, slow and fast against 23.16, 27.80 and 20.00 us,
and a final output up to 2.6 mV away, which moves the 2% band (22 mV) by an eighth of its width.

### Runs side by side, tried and withdrawn

The trim's two check supplies ran side by side in each sample, and the model's block decks beside
each other, to shorten the last runs of the sign-off. Clean-clone runs of `.ci/run`:

| Commit | Minutes | CPU-minutes | Trim CPU s | Converter CPU s | Verdict of the converter |
|---|---|---|---|---|---|
| b27db87 | 46.4 | 376 | 12,313 | 3,823 | PASS |
| 971d8bc (start-up at 50 us, configurations side by side) | 45.7 | 390 | 12,566 | 4,169 | PASS |
| 8dc0142 (checks one after the other) | 44.0 | 296 | 7,871 | 3,724 | PASS |

The converter's eight decks, whose circuits barely changed, took 1.70 and 1.85 times the CPU time of
the run of d0cdf20, so this machine was that much slower on those days. The trim took 3.2 and 3.0
times the converter's CPU time, against 3.1 times in the run of d0cdf20, where the side-by-side test
above leads one to expect about 2.3. Twelve copies of one 2.7 V check run started together on the idle machine
took 230.7 s of CPU each, and eight took 147.5 s each. More runs than cores therefore cost this machine
throughput, and the checks ran side by side while every core was taken. The checks now run one after
the other, and the model bench keeps only its converter run beside its block decks, because it starts
late in the sign-off and ends it (in the run of 971d8bc it started at 1982 s and ended the spec runs
at 2566 s). In the run of 8dc0142 the trim took 2.1 times the converter's CPU time, and the spec runs
ended at 2335 s.

The three drawn blocks' configurations now run beside the converter's in `.ci/run` (40, 74 and 35 s
against 17, 35 and 10 s one after the other), which saves the minute they took before the converter's
started.

Whether the 30 minutes are met on the CI machine is not shown: the run of df1ebae took 34.6 minutes
there, and no run on this machine was taken at that speed. Scaled by the converter decks' CPU time
alone, the 44.0 minutes of 8dc0142 would be about 27 minutes at the speed of the d0cdf20 run, an
estimate that no run has confirmed.

## With the bent resistors

The bias generator's resistors are now one bent rhigh device each (Bias generator failures, "Compact
layout slowed every run of the whole converter"), so its extraction holds 18 rhigh devices, 429
capacitors and 53 nodes against 102, 1,566 and 221 in the first compact cut (14 resistors and four
dummies against 98 units and four dummies; both counted the same way from `signoff extract`).

Timing tests on this session's machine, both netlists side by side on one core each, with the other
cells of the sign-off's netlist, converter deck at tt, 3.0 V and 10 uA:

| Run | Folded units | Bent devices |
|---|---|---|
| first 20 us | 171.7 s | 121.3 s |
| whole deck (54.4 us) | 486.4 s | 369.1 s |

The same 20 us with the divider's 40 string units and four dummies swapped for linear resistors of the
same value (a timing test only) took 176.4 s against 120.5 s as extracted, run side by side, so the
divider's rhigh devices are not the next lever the way the bias generator's were; the cause of the
slower run was not looked into.

Clean-clone runs of `.ci/run` on this session's machine:

| Commit | Minutes | CPU-minutes | Trim CPU s | Converter CPU s | Verdict of the converter |
|---|---|---|---|---|---|
| d0cdf20 (bent resistors) | 34.7 | 220 | 7040 | 2255 | PASS |
| ae7844b (and the trim's light spare) | 42.1 | 279 | 8825 | 2943 | PASS |

Both runs gave the same figure in every row. The run of ae7844b did the same work with two trim runs
fewer (58 against 60), yet took 27% more CPU time (16,755 s against 13,214 s; the converter's eight
decks 2943 s against 2255 s), and every core was busy until minute 33 of its sign-off. The spread of
this machine's speed from run to run therefore decides whether a run ends inside 30 minutes: at the
speed of the d0cdf20 run, the work of ae7844b is about 12,850 s of CPU, 1,610 s of spec runs on 8
cores if they were packed without a tail, then 187 s of faults and about a minute of building and of
the three block configurations: about 31 minutes by this estimate, which no run has confirmed. At the
speed of the ae7844b run it took 42. The 30 minutes are not met on this machine.

The converter bench took 2255 s in the run of d0cdf20 against 2380 s in the run of 96671e0 with the
folded units, not the quarter less that the timing tests give, so this machine ran about a quarter
slower than the one of the earlier runs. Its speed also moved within the session: slow trim sample 1
took 428 s of CPU in the CI run of d0cdf20 and 569 s in `signoff sim` of the trim at slow an hour
later, with eight runs on the machine in the first and seven in the second.

In the run of d0cdf20 every core was busy until minute 25 of the sign-off. The spec runs ended at
1845 s, with the last trim sample (started at 1360 s) and the model bench (started at 1418 s)
running alone for the last five minutes, and the four faults took 187 s more, bounded by the model
fault's three block-deck runs at two cores. Slow samples 2 and 3 ran their 2.7 V check twice (652 and
658 s of CPU against 428 to 448 s for the other slow samples): the first call after the load step
came 1.45 call periods after it, and the first try planned for 1.4. Commit ae7844b gives the first
try 2.0 periods, which costs nothing while its early end stops the run at the burst that closes the
window. `signoff sim` of the trim at slow on ae7844b gave the same five errors (-10.226 to +4.781 mV)
in four runs a sample.

## With the compact bias generator's first cut

The first cut of the redrawn bias generator (11,737 um2 against 34,779 um2) folded each of its 14
rhigh resistors into seven units, so its extracted netlist held 98 rhigh units, 1,566 capacitors and 262 nodes, against
14 units, 308 capacitors and 94 nodes before. The kit's rhigh is a compact model of its own, and every
run of the whole converter evaluates each unit at every step. The clean-clone run of `.ci/run` on
ea22ce4 (SIGNOFF PASS, the same figures as before within 0.05 mV and 0.03 points) took 41 minutes on
8 cores and 259 CPU-minutes, against 26.6 minutes and 174 CPU-minutes on 92ced57. A second run, on
96671e0 (the same circuits, layouts and benches), took 33.5 minutes and 215 CPU-minutes (trim 6700 s,
converter 2380 s), so the same decks again varied by about 20% from run to run.

| Bench | CPU s on 92ced57 | CPU s on ea22ce4 |
|---|---|---|
| trim | 5820 | 8338 |
| model | 277 | 407 |
| all | 10440 | 15524 |

The other long benches of the ea22ce4 run took 2721 s (converter), 1354 s (startup), 1034 s
(efficiency_extracted) and 960 s (noload).

We timed 20 us of the converter deck at tt, 3.0 V and 10 uA from that run, with its cells, three
ways on one core each at the same time: 73.4 s with the old bias generator's extraction, 105.3 s with
the new one, and 84.8 s with the new one whose rhigh units were swapped for linear resistors of the
same value (a timing test only). The rhigh units cost about two thirds of the increase and the
denser wiring's capacitors and nodes the rest. The 30 minutes aimed at are therefore missed by 3.5
to 11 minutes. Each resistor as one straight unit along the block's 251 um keeper (the box is 256 um wide)
would bring the count back to 14, at the price of a taller box.

## With the model benches

The locked limits now list the start-up row first, so its three runs (up to 374 s) start with the
trim instead of after it. The model benches add one converter run at tt and three sets of block
decks (`model` 277 s, `model_blocks` 157 s of CPU in the run below), and the model fault reruns the
block decks at three corners. Two clean-clone runs of `.ci/run` with both benches, with nothing else
running on the machine:

| Commit | Minutes | CPU-minutes | Trim CPU-minutes | Verdict of the converter |
|---|---|---|---|---|
| 6f95003 | 25.8 | 173 | 96 | FAIL (the model's noise deck stopped at slow, mended in be98c2d) |
| be98c2d | 30.3 | 200 | 115 | PASS |
| 92ced57 | 26.6 | 174 | 97 | PASS |

The last two runs differ only in documents and give the same figure in every row, yet the trim took
19% more CPU time in the second than in the third, so the spread of this machine's speed from run to
run still decides whether the run ends inside 30 minutes. The 25 minutes aimed at are not met
reliably.

## Before the model

The clean-clone run of `.ci/run` on commit b156a42 took 49 minutes on 8 cores and 365 CPU-minutes
of ngspice analysis, 72% of them in the trim. The clean-clone run on commit 8b7ec8c took 28.6
minutes and 192 CPU-minutes, 55% of them in the trim; a second one on b055d6c, which changed only
comments and documents, took 27.4 minutes and 188 CPU-minutes, and a third on da6e3ef, which also
refuses trim logs with error lines, took 30.1 minutes and 211 CPU-minutes, both with the same
figures. The 30 minutes are therefore not met reliably. Every run is `CI=true bash .ci/run` with an
empty HOME on this machine; "before" and "after" below are the runs of b156a42 and 8b7ec8c, with
the same netlists
(schematic phase generator and power stage, extracted comparator, bias generator and divider). The
replays and local runs quoted below use the same netlists. This page lists what changed, and for
each bench whose step or length changed, its figures in both runs.

## CPU time of each bench

Seconds of ngspice analysis, summed over every configuration in `signoff/`, as `.ci/run` prints them.

| Bench | Runs before | CPU s before | Runs after | CPU s after |
|---|---|---|---|---|
| trim | 94 | 15864 | 58 | 6359 |
| converter | 8 | 2377 | 8 | 2091 |
| startup | 3 | 1150 | 3 | 1216 |
| noload | 1 | 993 | 1 | 709 |
| efficiency_extracted | 3 | 847 | 3 | 780 |
| comparator_release | 6 | 457 | 6 | 128 |
| phases | 3 | 117 | 3 | 117 |
| bias_startup | 6 | 80 | 6 | 79 |
| bias_restart | 3 | 21 | 3 | 22 |
| divider_step | 6 | 7 | 6 | 6 |
| all | 133 | 21912 | 97 | 11507 |

The converter, start-up and efficiency decks did not change; their times differ between the two
runs by up to 12%, which is the spread of this machine's speed from run to run.

## Trim

- Each run holds FB at the string's nominal ratio of VOUT through a bench switch until 4 us, and
  measures from 6 us instead of 20 us (Converter and benches failures, "The trim read the output 1 to
  2 mV low"). The measured mean moves by design: the old start read the settled output 1.1 mV low
  on average, and 1.9 mV low in its first window (typical sample 1, code 8, 3.0 V, 10 uA, against the
  40 to 80 us mean of an 80 us run, 1090.1 mV). With the hold (until 6 us in that run) the 6 us
  windows from 8 to 40 us average 1090.1 mV, with a standard deviation of 0.5 mV from window to
  window. At the slow corner a hold until 4 us gave the same windows as one until 6 us.
- Each check supply is one run: 10 uA first, then the load steps to 1 uA, and the light window is
  one call period from the first call after the step. Bench elements end the run at the burst that
  closes that window (a latch armed by the first burst 2 us or more after the step, and a ramp of
  1 V a microsecond from it). Where that window is short, the run is repeated to the planned end
  without the early stop. The four checks took four runs of 27 to 70 us; they now take two of at
  most 38 and 67 us, and end on average about 0.8 of a light-load period sooner than that.
- At typical sample 5 the 2.7 V check ended at 32.1 us instead of 37.8 us, with the same two means to
  0.01 mV (1097.13 and 1101.76 mV) as the run to its planned end.
- The trim decks use the KLU solver (below).
- The spare time after the heavy window is counted in call periods with a floor of 2 us, since a
  call at 2.7 V takes two or three bursts. In a whole local sign-off before the early end, no window
  needed a second try; the heavy windows needed up to 2.37 of the 2.5 periods that the first try
  allows, and the light windows up to 2.12 of 2.29.
- Result on the 15 samples: each trimmed in one insertion, errors -8.1 to +9.0 mV (before: -7.8 to
  +10.8 mV, two samples in two insertions).

| Sample | Error before, mV | Insertions before | Error after, mV | Insertions after |
|---|---|---|---|---|
| tt 1 | 6.96 | 2 | -6.03 | 1 |
| tt 2 | -6.03 | 1 | 4.46 | 1 |
| tt 3 | 6.36 | 1 | 7.92 | 1 |
| tt 4 | 7.94 | 1 | -5.83 | 1 |
| tt 5 | 6.52 | 1 | 7.17 | 1 |
| slow 1 | -7.07 | 2 | -6.12 | 1 |
| slow 2 | -7.17 | 1 | -8.08 | 1 |
| slow 3 | -7.76 | 1 | -6.54 | 1 |
| slow 4 | 6.45 | 1 | -6.49 | 1 |
| slow 5 | -7.23 | 1 | -7.48 | 1 |
| fast 1 | 8.82 | 1 | 8.96 | 1 |
| fast 2 | 10.78 | 1 | 4.93 | 1 |
| fast 3 | 7.90 | 1 | 7.98 | 1 |
| fast 4 | 8.05 | 1 | 8.17 | 1 |
| fast 5 | 7.14 | 1 | 7.27 | 1 |

## Longer steps where the circuit is quiet

- `noload`: TMAX 50 ns. Idle current 0.600067 uA against 0.600181 uA, burst period 170.5 us in both
  (tt, 3.3 V).
- Release bench (`comparator_release`, and the comparator's own configuration, which shares its
  steps): TMAX 2 ns against the 0.5 ns of TSTEP. Release on the converter's side 171.40, 235.35 and
  134.43 ns at tt, slow and fast against 171.45, 235.36 and 134.52 ns; in the comparator's own
  configuration 172.27, 232.17 and 134.87 ns against 172.32, 232.20 and 134.96 ns. Trip charge at tt
  0.2935 against 0.2933 pC in a replay of the same deck.
- Tried and not kept: TMAX 50 ns in the converter deck (7% faster at 10 uA, no faster at 1 uA,
  efficiency +0.007 and -0.011 points) and in the trim decks (two of the first ten slow-corner
  runs stopped). Looser trtol, chgtol or reltol stop the converter (Converter and benches failures,
  "ngspice stops when its steps are allowed to grow").
- Not shortened: the converter's 10 us settling and 40 us window (replayed from the "before" run
  with 5 us settling and a run 5 us shorter, the fast run at 2.7 V moved by 0.17 points and the slow
  run at 3.3 V no longer held a 40 us window), and the start-up run (ending it at 50 us moved its
  final output by 2.3 mV at slow).

## Solver

The trim decks set `.option klu`. In a clean-clone run with KLU for the whole configuration, all
58 trim runs went through, their errors within 0.02 mV of the sparse solver's and 6% faster, but the
slow efficiency run stopped at 3.3 us, so every other bench keeps the sparse solver. KLU breaks
`.noise`, so the model's noise deck keeps the sparse solver as well.

## Where the time goes now

The run folders' times show the sign-off starting its runs in the order of the rows of the locked
limits, so the three start-up runs (up to 456 s) start after the trim and are the last 2.5 minutes of the run, with most cores idle.
