# CPU time of the sign-off

The clean-clone run of `.ci/run` on commit b156a42 took 49 minutes on 8 cores and 365 CPU-minutes
of ngspice analysis, 72% of them in the trim. This page lists what was changed to bring it under the
30 minutes that the issue asks for, and, for each bench whose step or length changed, its figures
before and after. "Before" is that clean-clone run (b156a42, schematic of the phase generator and
power stage, extracted comparator, bias generator and divider); "after" is a local
`signoff run signoff/gersc.toml -j 8` of the changed tree with the same netlists, unless a line
names another run.

## CPU time of each bench

| Bench | Runs before | CPU s before | Runs after | CPU s after |
|---|---|---|---|---|
| trim | 94 | 15864 | 58 | 7528 |
| converter | 8 | 2377 | 8 | 2078 |
| startup | 3 | 1150 | 3 | 1013 |
| noload | 1 | 993 | 1 | 686 |
| efficiency_extracted | 3 | 847 | 3 | 764 |
| comparator_release | 6 | 457 | 3 | 72 |
| phases | 3 | 117 | 3 | 95 |
| bias_startup and bias_restart | 9 | 100 | 6 | 76 |
| divider_step | 6 | 7 | 3 | 3 |
| all | 133 | 21912 | 88 | 12314 |

The run counts of the block benches halved because those benches also ran once more in the faults
section of the run before; the "after" column is the spec section alone. The converter, start-up and
efficiency benches did not change: their lower figures come from a machine less loaded than the
clean-clone run's. The "after" run used the sparse solver; KLU came after it (below).

## Trim

- The trim runs now start with a bench switch that holds FB at the string's nominal ratio of VOUT
  until 4 us, and measure from 6 us instead of 20 us (Converter and benches failures, "The trim read
  the output 1 to 2 mV low"). The measured mean moves by design: the old start read the settled
  output 1.1 mV low on average and 1.9 mV low in its first window (typical sample 1, code 8, 3.0 V,
  10 uA, against the 40 to 80 us mean of an 80 us run, 1090.1 mV). With the hold the 6 us windows
  from 8 to 40 us average 1090.1 mV, with a standard deviation of 0.5 mV from window to window.
- Each check supply is one run: 10 uA first, then the load steps to 1 uA and the light window
  starts at the first call after the step. The four checks took four runs of 27 to 70 us; they now
  take two of 38 and 67 us.
- The spare time after each window is in call periods with a floor of 2 us for the heavy load,
  where a call at 2.7 V takes two or three bursts. In the run above no window needed a second try.
  The heavy windows needed up to 2.37 of the 2.5 call periods that the first try allows, and the
  light windows up to 2.12 of 2.29 periods.
- Result on the 15 samples: every one trimmed in one insertion, errors -8.1 to +8.9 mV (before:
  -7.8 to +10.8 mV, two samples in two insertions).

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
| slow 4 | 6.45 | 1 | -6.48 | 1 |
| slow 5 | -7.23 | 1 | -7.49 | 1 |
| fast 1 | 8.82 | 1 | 8.90 | 1 |
| fast 2 | 10.78 | 1 | 4.93 | 1 |
| fast 3 | 7.90 | 1 | 7.94 | 1 |
| fast 4 | 8.05 | 1 | 8.18 | 1 |
| fast 5 | 7.14 | 1 | 7.21 | 1 |

## Longer steps where the circuit is quiet

- `noload`: TMAX 50 ns. Idle current 0.600067 uA against 0.600181 uA, burst period 170.5 us in
  both, 684 s against 995 s (tt, 3.3 V; a replay of the same deck outside signoff).
- Release bench (`comparator_release` here, and the comparator's own configuration, which shares
  its steps): TMAX 2 ns against the 0.5 ns of TSTEP. Release 171.40, 235.35 and 134.43 ns at tt,
  slow and fast against 171.45, 235.36 and 134.52 ns; trip charge at tt 0.2935 against 0.2933 pC;
  21 s against 81 s at tt.
- Tried and not kept: TMAX 50 ns in the converter deck (7% faster at 10 uA, no faster at 1 uA,
  efficiency +0.007 and -0.011 points) and in the trim decks (two of the first ten slow-corner
  runs stopped). Looser trtol, chgtol or reltol stop the converter (Converter and benches failures,
  "ngspice stops when its steps are allowed to grow").
- Not shortened: the converter's 10 us settling and 40 us window (replayed from the run before with
  5 us settling and a 5 us shorter run, the fast run at 2.7 V moved by 0.17 points and the slow run
  at 3.3 V no longer held a 40 us window), and the start-up run (ending it at 50 us moved its final
  output by 2.3 mV at slow).

## Solver

KLU instead of the sparse solver in `signoff/gersc.toml`: the typical converter run at 3.0 V and
10 uA took 201 s against 219 s in the same load, with efficiency 58.3356% and mean output
1.09991 V in both and ripple 25.0143 against 25.0149 mV. KLU breaks `.noise`, which no bench of that
configuration runs.
