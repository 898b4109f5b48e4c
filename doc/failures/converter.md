# Converter and benches failures

## ngspice stops with a NaN in the whole converter

- The whole converter stopped with "Timestep too small ... trouble with node clk", mostly about
  100 ns after a rising clock edge. With `set ngdebug` ngspice reports the node value as NaN, so a
  device evaluation returned NaN during a Newton step rather than failing to converge. Each block
  bench ran clean, and a replay of every transistor on its own recorded terminal voltages gave no NaN.
- The failures lined up with the phase-1 timer. Its sense node X was pulled up by 2 IB and snapped to
  VIN by a PMOS gated from DONEB, so X and DONEB formed a regenerative pair on a few fF. Loading
  those nodes with 20 fF, or removing the snap PMOS, let every failing run reach its end.
- We removed the snap PMOS, raised the pull-up of X to 4 IB and put 6 fF of MIM on DONEB. Phase 1 is
  then 115 ns at tt, 125 ns at slow and 85 ns at fast on the phases bench.
- The simulator options stay tight (`method=gear reltol=1e-4 abstol=1e-11 chgtol=1e-15` with an
  `rshunt` of 1e12 ohm), because looser settings (reltol 1e-3, or trtol 20) reached the NaN at other
  edges. A 10 uA converter run costs about 4.5 s of CPU per microsecond. The rshunt adds about 3 pA
  a node, well under 1 nA in all, against 0.7 uA of idle current.

## Operating point of the whole converter

- The first decks computed the operating point with VIN at its final value, and it failed with NaN.
  We then started VIN at zero and ramped it in 1 us. The ramp kicked FB by about 17 mV through the
  tap tree's gates, and the 10 Mohm string with 3 pF of compensation let the kick decay over 7 us,
  so the trim runs would have measured a shifted output.
- With the CLK buffer in place and the bias rails set by `.ic` near their levels, the operating point
  converges at the final VIN. The converter, no-load and trim benches start there, and only the
  start-up bench ramps VIN from zero.

## Time column of the no-load run

- The no-load run is 450 us long, and at 9 digits wrdata printed some neighbouring time points as
  equal, so the measurement refused the file. We write 15 digits, and the reader drops a repeated
  time point but still fails on time that goes back.

## Operating point of one mismatch sample

- In the trim bench, typical sample 5 gave no figure. Its operating point failed (gmin and source
  stepping), ngspice fell back to a transient start from zero, and the 10 uA run ended while the
  converter was still starting up, with a burst on every clock edge. The other 14 samples and every
  converter run converged.
- Open. The trim should refuse a run whose operating point failed, and start from a state that does
  not need the operating point to find the running bias.

## ngspice stopped again with the rebuilt comparator

- With the comparator's new output stage and the drawn bias generator, the converter stopped with
  "Timestep too small ... trouble with node clk" at 23.4 us in the fast run at 3.0 V and at 35.8 us in
  the typical run at 2.7 V. The fast run went through with the schematic bias generator, and with the
  first cut's comparator on the drawn one, so no single block was at fault.
- We replayed the fast run to 26 us with one option changed at a time. An rshunt of 1e11 ohm stopped
  too. A vntol of 1e-7 reached 26 us but stopped at 49.6 us in the whole run. An abstol of 1e-12 and a
  gmin of 1e-13 each carried both failing runs to their ends.
- Every configuration now uses abstol=1e-12, the tighter of the two, which is also more accurate for
  the nA currents of the bias and the comparator. A run that stops still fails its rows.
- Open. In the clean-clone CI run of this version the same stop still came in 9 of 131 runs: the
  fast converter run at 3.0 V (22.8 us), the typical start-up run (61.0 us of 70 us) and 7 of the 15
  trim samples. Every one names node clk and comes within a few ns of a clock edge. The start-up bench
  now ends at 60 us, since its output settles by 28 us at the worst corner and the solution up to
  60 us is the same, and the typical run then gives 23.3 us. The other runs stay open in
  `signoff/pending` until the cause is found.
- Found. With `set ngdebug` every stop shows NaN in every node, clk being only the first node that
  ngspice checks, and each one comes while the comparator's latch of Z and W1 passes through its fold
  (`doc/failures/comparator.md`). A stop does not sit at a clock edge, as we first read it. The latch
  is gone, and the fast run and the trim samples now reach their ends.

## The trim read the output 1 to 2 mV low after its 20 us settling time

- Seen in trim decks of typical sample 1 at 3.0 V and 10 uA with FB saved (runs outside CI, with the
  comparator, bias generator and divider extracted and the phase generator and power stage as
  schematics, as in every trim run). While
  VIN ramps and the bias starts, FB rises by about 15 mV although VOUT falls. The likely paths are the
  tail of the comparator's input pair, which comes up under its gates, and the trim lines, which swing
  with VIN beside the taps; the runs did not separate the two. FB then relaxes through the string with about 7 us (2.5 Mohm against the 2.9 pF of
  the speed-up capacitors), and the converter regulates to the pushed FB until it has. At code 8 the
  6 us window that starts at 20 us read 1088.2 mV and the windows from 20 to 40 us 1089.0 mV on
  average, against 1090.1 mV from 40 to 80 us of an 80 us run; the windows from 12 us read up to
  6 mV low. At codes away from 8 the start value of FB was also off, by up to 5 mV at code 10.
- A follower of the selected tap as the hold did not help: with it in place the tap rose by 90 mV
  during the ramp and FB followed it.
- Fix: the trim deck holds FB at the string's nominal ratio of VOUT for the code through a bench
  switch until 4 us, and opens it to 1e15 ohm after that; the windows start at 6 us. With the hold
  until 6 us the windows from 8 to 40 us read 1090.1 mV on average (6 us windows, standard deviation
  0.5 mV), the same as the long run. At the slow corner (sample 1, 0 C, 2.7 V, 10 uA) a hold until
  4 us and one until 6 us gave the same 4 us windows from 6 us on to 0.01 mV (1088.63 mV, against
  1088.2 mV from 12 to 40 us). The settling time fell from 20 to 6 us.

## ngspice stops when its steps are allowed to grow

- Replaying the typical converter run at 3.0 V and 10 uA (54 us) with one option loosened at a time:
  trtol 14 ran through in 9% less time with the figures unchanged to four digits, but trtol 30,
  chgtol 1e-14, reltol 3e-4, trtol 14 with chgtol 1e-14, the trapezoidal method, and the
  trapezoidal method with trtol 14 all stopped with "Timestep too small", at 4.2 to 27.2 us. The run with reltol 3e-4, saved whole, stops while DONEB falls and MB
  rises in the phase generator at the end of phase 1; no node was yet NaN at the last point.
- A 50 ns TMAX in the trim decks stopped two of the first ten slow-corner runs (at 1.1 us, after the
  supply ramp, and at 15.3 us); both ran through with the 5 ns of TSTEP.
- The KLU solver, set for the whole configuration, stopped the slow efficiency run at 3.3 us in a
  clean-clone run, while all 58 trim runs went through with it; only the trim decks use it.
- That stop, replayed and saved whole, came while the request latch of MB and M in the phase
  generator flipped under DONEB, which the timer pulls down slowly. A buffer of two inverters between
  DONEB and the latch's reset carried that replay to 20 us, but five loosened replays at tt (chgtol,
  trapezoidal with trtol 14, trtol 14 with chgtol, trtol 30, reltol) still stopped with it, at 1.7,
  4.2, 14.2, 15.2 and 34.7 us, so the buffer was not kept and the cause is
  still open.
- So the options stay as they are. TMAX is raised only where a run at the bench's own conditions
  showed the same figures: 50 ns in `noload` (idle current 0.600067 against 0.600181 uA, burst
  period the same, 684 against 995 s) and 2 ns in the release bench, whose TSTEP is 0.5 ns (release
  171.40 against 171.45 ns at tt, 21 against 81 s). In the converter deck 50 ns saved 7% at 10 uA
  and nothing at 1 uA, which is not worth the risk of a stop.

## Slips in the trim's new windows

Met while bringing the trim's CPU time down, in local trim runs on the same netlists.

- A 4 us window at 2.7 V was read as short when its closing call came exactly 4 us after its first:
  calls start on clock edges, and the two times differed by a few picoseconds the wrong way. Fix:
  every window is a quarter of a clock period shorter, with a test whose closing call comes 10 ns
  early.
- At 2.7 V and 10 uA a call takes two or three bursts and comes every 2 to 3 us, so two call periods
  of spare time, counted from the charge of one burst (1 us), left the heavy window of typical
  sample 3 unfinished at the load step, and the run was repeated. Fix: the spare is counted from a
  call period of at least 2 us.
- The first early end stopped on a node that the deck did not save. ngspice printed "Error: no such
  node" at every step, never stopped, and the run went on to its planned end with nothing refused.
  Fix: the node is saved, and the trim now refuses a run whose log has an error line.

## The light window after a load step at a call

The trim's check runs now close each window in the deck and step the load once the heavy window has
closed (CPU time of the sign-off, "With the gated clock").

- The first cut stepped the load at the call that closes the heavy window. That call's burst leaves
  the output one whole burst above the trip, and the light load then takes exactly one light period
  to bring the next call: 22 us at 3.3 V before the light window could open. The 3.3 V check of slow
  sample 1 ran to 56.1 us against 52.6 us for a step at a planned time. Fix: the load steps when the
  output, falling at the heavy load, comes within 4 mV of the level at which COMP rose in the last
  call. The first light call then follows 1.7 to 2.1 us after the step (slow sample 1), and the run
  ends at 41.1 us.
- The trip level was held on a capacitor that was switched onto the tracking capacitor at each rise
  of COMP, so the two shared their charge and the held level moved only halfway to each new trip:
  1.0692 V against a trip at 1.0859 V. The step then never came until the held level had crept up.
  Fix: an ideal buffer between the two capacitors.
- With the step close to the trip, the light mean is read earlier after the step than before. A run
  of slow sample 1 at 2.7 V held on for 90 us gave -6.59 mV for the first light period after the
  step, then -7.07, -7.28, -7.24, -7.21, -7.42 and -7.61 mV. The first period therefore reads about
  0.7 mV above the level 20 to 70 us later. The step at a planned time gave -7.31 mV on the same
  sample, within the spread of the later periods, because its first light call came later after the
  step. Not mended. It is about 3.5% of the 20 mV limit and moves the light checks, not the heavy ones.
