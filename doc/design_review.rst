Design review of the plan
=========================

The plan was reviewed twice by reading and hand calculation, before any simulation. Each finding below
names the case that failed on paper, the fix that the design carries, and the bench or test that now
shows the case. A finding is closed only where its bench runs in CI; the rest are listed as open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Slow corner, 3.3 V, 10 uA. Half of each burst lands after phase 1, so the comparator had about
       120 ns to release and three bursts per call pushed the ripple to about 54 mV.
     - serious
     - Phase 1 is ended by a timer after about 100 ns, the first stage of the comparator has a clamped
       swing and the output stage is regenerative. Release is budgeted at 250 ns at the slow corner.
     - ``comparator_release`` (row ``release``) and ``converter`` printing ``ripple_mv`` and
       ``bursts_max`` at every corner.
   * - R2
     - A current-limited comparator output with 100 ns edges makes the latch input crowbar for about
       1 pC per edge, and efficiency falls to about 51% at tt.
     - serious
     - Regenerative comparator output, and every gate on a slow edge is current-starved from PBIAS.
     - ``phases`` prints ``q_burst_pc`` (drive and crowbar per burst), ``converter`` prints ``eff_pct``.
   * - R3
     - Efficiency taken from the load's energy between two burst starts is wrong by up to 4 points.
     - serious
     - Efficiency is the energy at the macro's VOUT pin, decoupling included, over the energy from VIN,
       in a window of at least 40 us between two burst starts, with the change on CFLY added.
     - ``tests/test_measure.py``: a known answer, two windows with unequal ends agreeing within
       0.5 point, and the CFLY term.
   * - R4
     - The 10 Mohm string carries about 0.3 pF of its own, so FB lagged a VOUT step by several hundred
       ns, and 0.1 pF on FB let the comparator's kickback move it by 7 mV.
     - serious
     - 1.6 pF from VOUT to FB and 1.35 pF from FB to VSS, in the ratio of the string.
     - ``divider_step`` at codes 0, 8 and 15 (row ``divider_settling``).
   * - R5
     - Trimmed at 3.0 V and 10 uA alone, the mean at 3.3 V and 1 uA sat 10 to 12 mV away and the
       error reached about 21.5 mV.
     - serious
     - The trim measures at 10 uA and aims 3.5 mV below the target, the centre of the span of the
       four checks at tt, which run from about 1 mV below to 8 mV above the mean at 3.0 V and
       10 uA (trim runs of the five typical samples). A first version measured at both loads and
       aimed at their mean, at twice the CPU time.
     - ``trim`` at every corner and mismatch sample.
   * - R6
     - With no load a burst comes every 200 us, so a 20 us average reads idle current 12% low or
       falsely high.
     - serious
     - ``noload`` averages between burst starts over at least two whole periods.
     - ``noload`` at tt, 450 us.
   * - R7
     - PBIAS at 25 nA is kicked by about 36 mV through the gate-drain capacitance of its consumers.
     - minor
     - PBIAS is decoupled to VIN and NCAS to VSS by at least 1 pF each.
     - ``bias_startup`` and ``comparator_release`` with the decoupling in place.
   * - R8
     - S1 closing before S2 lifts CB to VIN - VOUT and costs about 0.7 point.
     - minor
     - S2 closes before S1.
     - ``phases`` (rows ``s2_before_s1`` and ``s4_before_s3``).
   * - R9
     - At 1 uA and 2.7 V the static current alone holds efficiency near 33 to 40%.
     - minor (stretch)
     - None yet. Boosting the comparator's bias only around each burst is the path to the row.
     - ``converter`` at tt, 2.7 V, 1 uA (row ``efficiency_light``).
   * - R10
     - A divider of about 400 unit resistors makes every extracted bench about 2.2 times slower.
     - minor
     - Long units for the fixed parts of the string, short ones only at the taps (33 resistors).
     - Not run yet, because the core is not drawn. The schematic string already has 33 resistors.
   * - C1
     - Start-up at 3.3 V. On the return to phase 2 S3 discharges CT into an empty output through S4,
       and CB falls below VSS by the drop on S4.
     - serious
     - S4 is four times the width of S3 (12 um against 3 um).
     - ``startup`` prints ``cb_min_v`` at every corner (row ``cb_floor``, at least -0.3 V).
   * - C2
     - Trim and verification at one temperature hide the drift after trim.
     - serious
     - The trim always measures at 3.0 V and 27 C, and then checks the same sample at 2.7 and 3.3 V,
       1 and 10 uA, at the corner's temperature (0 C slow, 70 C fast), so drift after trim is in the
       slow and fast figures. At the typical corner the check runs at 27 C.
     - ``trim`` at every corner and sample.
   * - C3
     - At the slow corner 17 nA charges 1 pF of rail decoupling in about 35 us, far beyond the 10 us
       budget for the bias.
     - serious
     - A start-up path precharges PBIAS and NCAS and then turns off.
     - ``bias_startup`` measures the tail consumer's current and NCAS, for a 10 us and a 1 ms ramp.
   * - C4
     - The phase generator had no PBIAS port, so its timer sense gate could not be current-starved.
     - serious
     - PBIAS is a port of ``phase_gen`` and feeds its timer and current-starved gates.
     - ``phases`` prints ``q_burst_pc``.

Review of the first cut
-----------------------

The first cut was read against the specification and its sign-off figures. The findings below carry
the failing case as it was measured on the schematic, and the repair that the design now carries.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Fast corner, 3.0 V, 10 uA: 52.4% against 52% before any layout parasitic, with 0.4 points
       left for the extracted core.
     - serious
     - Switches and final drivers at half width, a longer latch keeper, and a comparator output stage
       whose currents are bounded while its input crosses (``doc/efficiency.md`` lists each step).
       With the whole core extracted and the comparator's latch removed (row D1): 58.3% at tt,
       61.7% at slow and 53.4% at fast, so the 52% of the specification holds at every corner
       and the 55% aimed at is missed at fast.
     - ``efficiency_extracted`` at every corner, ``efficiency`` at tt.
   * - F2
     - The comparator had no regenerative output stage. Its trip drew 0.2 to 0.3 pC of crowbar, and
       its late trip gave 3 bursts a call at 2.7 V at tt and slow.
     - serious
     - Output stage rebuilt so that every device gated by the slow second-stage output sits in a path
       bounded near IB, with its own sink reference (``doc/failures/comparator.md``). Trip charge
       0.18 to 0.32 pC on the release bench, still above 0.1 pC. The redrawn comparator releases in
       172, 232 and 135 ns at tt, slow and fast on its extracted netlist. Open: with the comparator
       extracted, 3 bursts in some calls at 2.7 V at every corner.
     - ``comparator_release`` prints ``q_trip_pc``; row ``bursts_per_call`` at 2.7 and 3.3 V.
   * - F3
     - ``comparator_release`` and ``phases`` picked 0.69, 1 or 1.69 times IB from the supply voltage,
       so a crossing such as fast MOS at 2.7 V took the slow corner's bias. The comparator's divider
       was ideal resistors and capacitors, and the divider bench loaded FB with an ideal 5 fF.
     - serious
     - Both benches take their bias from ``bias_gen`` (extracted once drawn). The comparator is fed
       by the ``divider`` cell and loads the ``phase_gen`` latch input. The divider bench loads FB
       with the comparator's input device. With the real bias, phase 1 at fast fell to 77 ns, so the
       timer capacitor grew from 11 to 13 fF (87 to 137 ns over the corners).
     - ``release``, ``phase1_length``, ``divider_settling`` at every corner.
   * - F4
     - Typical sample 5 of the trim failed its operating point, ngspice fell back to a transient
       start, and the run ended inside start-up without a figure.
     - serious
     - Every trim run ramps VIN from zero, so its operating point is the trivial one, and the bias
       starts as it does at power-up. A run whose log shows a transient operating point or a stopped
       analysis is refused, and the trim exits non-zero. The ramp pushes FB up by about 15 mV, which
       relaxes with about 7 us, so a bench switch holds FB at the string's nominal ratio of VOUT
       until 4 us (Converter and benches failures, "The trim read the output 1 to 2 mV low").
     - ``tests/test_trim.py`` (refused logs, missing log); ``trim`` on every corner and sample.
   * - F5
     - CI took about 40 minutes and 310 CPU-minutes, 77% of it in the trim.
     - moderate (open: three clean-clone runs of this code took 28.6, 27.4 and 30.1 minutes and 188
       to 211 CPU-minutes, about 105 of them in the trim; with the model benches and the start-up
       row first, three runs took 25.8, 30.3 and 26.6 minutes; the same decks vary by up to 19% in CPU
       time from run to run, so 30 minutes are not met reliably; with the compact bias generator, whose
       extraction held 98 rhigh units, the runs of ea22ce4 and 96671e0 took 41 and 33.5 minutes; with
       each of its resistors one bent device, 14 in its extraction, a whole converter run takes a
       quarter less CPU time, and the runs of d0cdf20 and ae7844b took 34.7 and 42.1 minutes with the
       same figures, the second on a machine that ran the same decks 27% slower)
     - The trim holds FB at the string's nominal ratio of VOUT while the supply ramps, measures from
       6 us instead of 20 us, and takes both loads of a check supply in one run, with the load
       stepping after the heavy window; its decks use KLU. ``noload`` steps up to 50 ns and the
       release bench up to 2 ns. Looser tolerances, a larger TMAX in the converter and trim decks,
       and KLU in the other benches were tried and stop ngspice. Bench elements end each check run
       at the burst that closes its light-load window, and its first try plans enough light-load time
       that slow samples are not run twice. The bias generator's resistors are bent devices.
       Figures before and after are in CPU time of the sign-off.
     - ``.ci/run`` prints the CPU time and the longest run of each bench; ``tests/test_trim.py``
       (windows of whole calls on both sides of the load step, the plan of a run, the early end of a
       check run, the longer retry).
   * - F6
     - The start-up leg had no DC path up, only 73 fF to VIN, so a master stopped at full VIN never
       restarted.
     - moderate
     - A keeper (one 0.15 x 250 um PMOS below two long NMOS diodes) pulls STARTUP up with 0.2 to
       3.8 nA against M6.
     - ``bias_restart`` in ``signoff/bias_gen.toml``: 100 ms ramp, and restart after NBIAS is held
       at VSS for 20 us.

Review of the comparator's decision stage
-----------------------------------------

The latch of Z and W1 was removed from the comparator because ngspice stopped in its fold
(``doc/failures/comparator.md``), and M19 grew from 1u/4u to 4u/4u. This departs from the plan,
which has a regenerative output stage. The change was read against the specification and the plan by
a reviewer who had no part in it, with one comparator-only deck of the reviewer's own in which VOUT
falls through the trip at the converter's droop rates (old and new netlist, same window).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Every trip on a slow droop. M17, M18 and M19 now conduct up to 4 IB while Y climbs, against
       IB before. Extra charge a trip, new minus old: 0.055 pC at tt and 10 mV/us, 0.098 pC at fast,
       0.14 pC at tt and 1 mV/us, 0.50 pC at no load (reviewer's deck). At 10 uA that is about 0.3
       points at tt and 0.5 at fast. The release bench's trip charge went from 0.16 to 0.18 pC at tt.
     - moderate
     - Open. M19 back at 1u/4u gave 0.27 pC on the release bench's step against 0.18 pC, so the two
       cases pull the size in opposite directions. A sink that is strong only after Z has moved is the
       candidate.
     - ``efficiency_extracted`` at every corner, ``comparator_release`` (``q_trip_pc``).
   * - D2
     - The trip edge is no longer regenerative. On a slow droop Z follows Y: 254 ns from 20% to 80% at
       no load against 49 ns before, 69 against 43 ns at 1 uA. In silicon, noise during that edge
       could give extra edges on COMP (reasoned only, as ngspice devices are silent in transient).
     - moderate
     - Closed with an estimate (row K2): the noise that can change within one trip edge is 0.05 to
       0.59 of the travel of FB during the edge. The whole-band noise exceeds the travel at tt and
       fast (1.21 and 1.28), so a current-starved Schmitt stage on Z stays the candidate if silicon
       shows extra edges.
     - ``model_blocks`` slow-droop deck prints the edge time of Z and both noise ratios.
   * - D3
     - The cause of the stop was not shown. The converter at tt with the new netlist stopped at 43.7 us
       with reltol = 1e-3, and the 66 clean trim runs cover only tt and fast.
     - moderate
     - The run at reltol = 1e-3 is outside the project's options (reltol = 1e-4), and it shows that a
       second cause exists at the looser tolerance. At reltol = 1e-4 the trim at slow ran its 5
       samples without a stop as well. The clean-clone CI run covers every bench at every corner.
     - ``.ci/run``.
   * - D4
     - No before-and-after figures at slow and fast, nor for ``bursts_per_call`` at 2.7 and 3.3 V.
     - moderate
     - At tt, 2.7 V, 10 uA, the converter now needs at most 2 bursts a call (3 before). The other
       corners come from the sign-off run.
     - ``converter`` rows at every corner in ``.ci/run``.
   * - D5
     - The layout still drew M20, M21 and M19 at 1u/4u, so LVS would fail.
     - minor
     - Redrawn, with the wire estimates removed from the schematic. DRC 0, LVS match, release on the
       extracted netlist 172, 232 and 135 ns at tt, slow and fast.
     - ``signoff run signoff/comparator.toml``.

Kit rules measured elsewhere
----------------------------

The specification asks for the latch-up rule LU.b and the wide-line spacing rules of Metal1 to Metal5
and TopMetal2 to be measured in a script of the project's own. These are rules of the kit's KLayout
decks (LU.b in the main deck's latch-up table, and M1.e, M1.f, Mn.e, Mn.f and TM2.bR), and signoff's
DRC runs those decks on every drawn block. The project writes no script that repeats a check that
signoff makes, so these rules are judged only by the ``drc`` item of ``signoff/comparator.toml``,
``signoff/bias_gen.toml`` and ``signoff/divider.toml``.

Review of the drawn core
------------------------

The drawn core was read against the specification and the sign-off figures of the clean-clone run of
commit 4294e1f. The findings and their repairs are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - Converter at tt, 2.7 V, 10 uA, comparator extracted: 3 bursts in some calls at every corner
       (row ``bursts_per_call``). SNK swings between about 0.55 and 0.65 V at every output edge and
       drifts with a 64 us cycle of calls, as the release after the second burst drifts from 221 to
       435 ns.
     - serious
     - The proposed SNK leg was read first and not built (rows S1 to S5): SNK is not the cause. Logged
       call by call, the third burst follows the call's phase against the clock, and the comparator
       adds a dynamic hysteresis of 4.7 mV at tt and 7.0 mV at slow (the FB deficit at the trip plus
       the overdrive that releases within 280 ns). Three attempts are in the comparator's failure
       notes. The third (mirror M6, M7 at 2u/2u, D kept off its neighbours, M13 0.95u/0.7u, second
       stage at 6 IB) brings that sum to 2.6 and 5.0 mV, and every call at 2.7 and 3.3 V takes at most
       2 bursts at every corner, extracted. In the CI run of be98c2d release is 159, 224 and 104 ns,
       the comparator draws 388 nA against 331 nA at tt (model bench), efficiency at fast falls from
       53.4% to 52.9%, the light-load stretch row from 35.4% to 33.9%, and the trim's 15 samples end
       within -7.5 to +7.7 mV in one insertion each.
     - ``converter`` at 2.7 and 3.3 V, every corner (``bursts_max``), ``comparator_release``,
       ``efficiency_extracted``, and ``trim`` for the mirror's offset.
   * - K2
     - Chatter on the slow trip edge (row D2): the decision stage is not regenerative, and on a slow
       droop Z follows Y for about 150 ns.
     - moderate
     - The model bench estimates the comparator's noise from ``.noise`` at its DC trip and compares it
       with the travel of FB during the edge at 1 mV/us on VOUT. With the comparator of row K1, over
       its whole band the ratio is 0.79, 1.21 and 1.28 at slow, tt and fast (CI run of be98c2d). Most
       of that noise lies below 1 MHz, and above 1/(2 pi t_edge) the ratio is 0.05, 0.11 and 0.59, so
       the noise that can change within one edge is smaller than the travel, with the least margin at
       fast. No hysteresis was added. The figures are estimates, because ngspice has no periodic
       noise analysis.
     - ``model_blocks`` prints ``noise_ratio`` and ``noise_fast_ratio`` at every corner.
   * - K3
     - Phase 1 lasts 73 ns (ss MOS, best-case passives) and 185 ns (ff MOS, worst-case passives)
       against 80 to 150 ns.
     - minor
     - Three attempts are recorded in the phase generator's failure notes: a MOS gate ramp (83 and
       194 ns), a trip across a MOS resistor (held every corner and crossing, but spread 50 to 242 ns
       over 12 mismatch samples against 86 to 185 ns as drawn, so it was backed out), and one current
       through a MOS resistor (the falling clock ended phase 1). rhigh alone spans 1.96 over the corners
       against the window's 1.875. The converter holds every binding row at both crossings. Listed in
       ``signoff/pending``.
     - ``make crossings``, ``phases``.
   * - K4
     - The CPU-time report counted runs by ngspice's analysis-time line, so ``bias_loop`` (a DC
       analysis) read 0 runs.
     - minor
     - Every run folder counts, and the runs that printed no analysis time are listed by name.
     - ``tests/test_cputime.py``.
   * - K5
     - The start-up runs, the longest, began after the last trim sample, at 18 of 26.5 minutes.
     - minor
     - The locked limits now list the start-up row first, and the sign-off starts its runs in the order
       of the rows.
     - ``.ci/run`` prints each bench's CPU time and longest run.

Review of the sink leg and the tracking timer
---------------------------------------------

Two changes were proposed after the drawn core was read: a bias generator leg for the comparator's
sink rail SNK (a PMOS mirror of the master into a diode-connected NMOS master with 1 pF to VSS, and a
precharge replica), and a phase-1 timer whose trip level is taken across an rhigh that carries a copy
of the ramp current, with a MOS gate capacitance for the ramp. Before either was designed, both were
read against the specification and the plan by a reviewer who had no part in them. The reviewer
built the sink leg at schematic level beside the extracted comparator and bias generator, in decks of
its own, and worked the timer through with simulated corner factors. Neither change was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The leg does not remove the third burst. Converter at tt, 2.7 V, 10 uA, 150 us with the leg: 16
       of 70 calls take 3 bursts. SNK at each rise of COMP stays within 0.5683 to 0.5704 V, yet the
       release after the last burst still drifts from 249 to 476 ns over a 66 us cycle. SNK forced
       from a source at 0.5712 and 0.5800 V gives 184.2 and 181.4 ns on the release bench, so the
       drift of SNK explains about 3 ns of the 214 ns.
     - serious
     - The leg is not built. The cause is sought in the overdrive left after the last burst of a
       call, which follows the call's phase against the clock (row K1).
     - ``converter`` at 2.7 V, every corner (``bursts_max``).
   * - S2
     - A stiff SNK removes the kick that speeds the comparator's edges. Release bench, local
       reference against the leg: 235.6 against 250.3 ns at slow (limit 250 ns), 171.7 against
       183.3 ns at tt, 134.7 against 142.0 ns at fast. Trip charge 0.29 against 0.76 pC at tt. By hand
       this would take the fast corner's 53.4% to 51.5 to 52.3%.
     - serious
     - Not built (S1). A decoupled SNK would need a decision stage that is strong on its own edge.
     - ``comparator_release`` at slow, ``efficiency_extracted`` at fast.
   * - S3
     - A 1u/4u master at IB puts SNK at 0.566 V, not at the 0.580 V of the 0.25u/4u diode at IB/4, so the
       sinks would carry about 0.68 times their current.
     - minor
     - Not built (S1).
     - Release bench printing the SNK level.
   * - S4
     - ``bias_startup`` judges the tail current and NCAS only, so a rail that never rose would not be
       seen.
     - moderate
     - Not built (S1). A new rail of the generator must join the start-up criterion.
     - ``bias_startup``.
   * - S5
     - With the leg the generator draws about 125 nA at tt against its 100 nA budget, and the
       comparator's own IB/4 for SNKH stays.
     - minor
     - Not built (S1).
     - ``model`` prints ``i_bias_na`` (94 nA at tt today).
   * - T1
     - A trip across rhigh with a MOS gate ramp follows R times C: 1.329 times tt at slow, 0.679 at fast,
       0.750 and 1.250 at the two crossings for rhigh (with its -2300 ppm/K), 0.964 to 1.039 for the gate
       capacitance. The product spans 1.85 to 1.87 against the 1.875 of the 80 to 150 ns window, before
       the sense chain's 22 to 39 ns and the mismatch of the ramp-to-copy mirror (a 3% ratio error
       puts the ff crossing at about 154 ns).
     - serious
     - Not built. Attempts at the timer are recorded in the phase generator's failure notes (row K3).
     - ``phases`` at the corners and the crossings.
   * - T2
     - The copy current's reference resistor, about 5.9 Mohm for a 1.2 V trip at 8 IB, needs about
       0.55 us to settle if switched on in phase 1 only, and kept on at 8 IB it costs about 1 uW at
       fast, which takes 53.4% to about 50.9% (hand estimates).
     - serious
     - Not built (T1).
     - ``efficiency_extracted`` at fast, ``phases``.

The reviewer found holding: 1 pF on SNK does stop its swing (9 mV in the converter run), a precharge
replica would be needed for it and is workable, the decoupling belongs to VSS because the sinks are
NMOS, and a trip across rhigh does free the length of VIN and the MOS thresholds.

Review of the gated request clock
---------------------------------

The two clock buffers of the phase generator switched on every clock edge whether a burst was
called or not, about 86 nA at tt and 3.0 V. The change gates them with an enable ENB = NOR(COMP, M):
CLKB becomes NOR(CLK, ENB) with the ENB PMOS on the VIN side, so between calls CLKB is held low,
CLKI high, the latch holds M at zero and CLK toggles no charge from VIN. When COMP rises the latch
opens at once if CLK is low, or at the next falling edge. M in the enable keeps the latch open after
COMP falls until M has followed it. The plan as read also took the raw CLK into the NAND that starts
phase 1. Before it was designed, the change was read against the specification and the plan by a
reviewer who had no part in it, with block decks of the reviewer's own (phase generator, bias
generator, comparator load and power stage, and the whole converter at tt) on the present and the
gated netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Phase 1 grows by 2.2 to 3.1 ns: 122.60 to 125.69 ns at tt, 140.25 to 142.49 ns at slow,
       87.02 to 90.07 ns at fast (phases bench, first burst). The margin at slow to 150 ns falls from
       9.8 to 7.5 ns, and the open crossing of the timer grows.
     - minor
     - The reviewer's first fix, the enable driven from a minimum inverter on MB to spare M its load,
       gave 125.83 ns at tt and was not kept. The NAND's third input was the cause: without the raw
       CLK in the NAND, phase 1 is 122.69 ns at tt. The raw CLK was dropped. CLKI can rise without a
       clock edge only when the enable closes, and ENB rises only after M has fallen, so that rise
       always meets M low. CLK also keeps its one gate pair.
     - ``phases`` at every corner, ``request_sampling`` (``request_edge_delay``: every burst within
       20 ns of a rising clock edge).
   * - G2
     - The charge drawn at the two COMP edges of a call doubles, 0.052 to 0.104 pC at tt and 0.064 to
       0.124 pC at fast, because each edge now opens or closes the clock buffers. Per call this passes
       the plan's 0.1 pC line for crowbar in the comparator output and latch input.
     - minor
     - No circuit change. The enable's switching is its own budget line, about 0.05 pC a call at tt
       against 86 nA saved between calls (0.76 nA left at tt). The model counts it in the charge of
       a call (``q_latch`` of the stage deck, taken across both COMP edges). As built, 0.110 pC at tt.
     - ``phases`` (``q_comp_pc``, ``iq_na``), ``model_agreement``.
   * - G3
     - On a supply ramp from zero with COMP high, phase 1 is runt-short while the bias settles: 227.6,
       2.65, 15.4, 35.1, 55.0 and 72.7 ns at the first edges at slow, 37.7 and 3.5 ns at fast. The
       present latch gives the same numbers, so the timer causes it, not the gate.
     - minor (not caused by the change)
     - Open. The timer's start-up is written down in the phase generator's failure notes. The dead
       times of the first bursts of the start-up bench are not measured by any row yet.
     - ``startup`` (``cb_floor``) bounds the bottom plate during those bursts.

The reviewer found holding, each in a deck of its own at tt: a request is taken on the same edge if
COMP starts rising at least 1.16 ns before the CLK source's edge (0.42 ns for the present latch), and
one that comes later waits one clock period, with no runt and no late start at the boundary. COMP
falling near a rising edge, and near the falling edge with the timer's reset, behaves as in the present
latch. The phase sequence rows pass at every corner, with the drive charge of a burst unchanged. In
the whole converter at tt and 10 uA there are at most 2 bursts a call at 2.7 V and 1 at 3.3 V, and no
burst outside a call. With COMP low on a supply ramp the latch stays empty. Not run by the reviewer:
the start-up bench with the gate, bursts per call at slow and fast, the sampling sweeps at slow and
fast, mismatch and the crossings. The sign-off runs the first three.

The gate is guarded by the ``request_sampling`` bench: eight calls of 0.9 us with COMP rising from
20 ns before to 2 ns after a rising clock edge, at every corner. Its rows hold every call to at least
one burst and at most two, no burst outside a call, every burst within 20 ns of a rising clock edge,
and phase 1 at least 80 ns. The planted fault ``enable_ignores_comp`` (the enable takes M on both
inputs) loses every call. After the review, one no-load run outside CI (fast, 2.7 V) stopped in
ngspice at CLKI, and the stack node CLKB_P now carries a 1 fF wire estimate (phase generator
failure notes).

Logic
-----

The macro has no synthesised logic. The phase generator's request latch, timer and non-overlap gates
are hv transistors, because the kit's standard cells are 1.2 V cells and the loop must start from the
cell alone, and the trim code comes in on static pins. There is therefore no logic bench, no
OpenROAD flow and no logic fault.
