# Converter and benches failures

## ngspice stops with a NaN in the whole converter

- The whole converter stopped with "Timestep too small ... trouble with node clk" a few microseconds
  after a regenerative edge (the phase-1 timer snapping, or the comparator tripping). With
  `set ngdebug` ngspice reports the node value as NaN, so a device evaluation returns NaN rather than
  failing to converge. Each block bench ran clean, and so did the loop with COMP driven from a source.
- A DC sweep of single hv devices over -2 to 5 V gives no NaN, so we could not name the device.
  Moving CLK onto an internal buffer, ideal resistors in the divider, ideal decoupling and an rshunt
  of 1 Gohm each moved the failure in time and did not remove it.
- Tighter charge control avoids it: `chgtol=1e-15` with `abstol=1e-11` and an `rshunt` of 1e12 ohm
  ran every typical converter run to the end, at about 4.5 s of CPU per microsecond of a 10 uA run.
  Looser settings (reltol 1e-3, or trtol 20) were two to three times faster and failed. Start-up
  still failed at the typical corner with these settings on the first full run, so the figure of a
  run that stops is listed as not measured, with this cause.
- The rshunt adds about 3 pA a node, well under 1 nA in all, against 0.7 uA of idle current.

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
