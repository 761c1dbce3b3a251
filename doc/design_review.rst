Design review
=============

The plan was reviewed before design work against concrete cases, and a
second review of the plan added four more. Rows 25 to 37 come from a review
of the landed design, its netlists, layout and run logs, and rows 38 to 42
from a review of the repaired summing stage and the redrawn unit. Each row gives the failing case,
its severity, the fix or the reason for none, and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - With NMOS pair currents folded at the top and PMOS pair currents at
       the bottom, the preamp output common mode moved 0.15 to 0.33 V with
       the tap, leaving the latch at tap 15 with about 0.1 V of overdrive at
       ss_cold.
     - serious
     - Both polarities are summed into one pair of folding nodes. The PMOS
       pair currents fold through NMOS cascodes and return through PMOS
       mirrors, so each load carries a constant current.
     - gm bench (vocm_spread_mv at every corner), delay bench (every tap)
   * - 2
     - At ss_cold and 3.0 V the NMOS and PMOS input windows did not overlap
       near avdd/2 because of body effect and a 0.5 V tail stack.
     - serious
     - Each PMOS pair sits in its own n-well tied to its source, the input
       devices run in weak inversion and the tail stack stays within 0.4 V.
     - gm bench at ss_cold (gm_dev_pct and tail_margin_v)
   * - 3
     - A gm bench that held both outputs at a fixed voltage absorbed the
       common-mode current and read full gm with saturated cascodes.
     - serious
     - The outputs are joined by a 0 V source that reads the differential
       current, the common mode is free and the latch is attached.
     - gm bench, and the planted fault starved_fold, which undersizes one
       fold sink.
   * - 4
     - The delay bench timed one polarity around a trip point known to
       1 mV.
     - moderate
     - The trip point is found to 0.08 mV with the same clocking and
       netlist, and both polarities are stepped during precharge. Each unit
       has its own tap source through the ladder's resistance at its tap.
     - delay bench (both polarities at every tap)
   * - 5
     - The ramp's CPU time was an estimate, near the default time-out of a
       run.
     - serious
     - The ramp is 240 steps of 1/16 LSB, sets its own time-out and prints
       its CPU time and time points. The first typical ramp took 48 minutes
       of one core, so the ramp runs as four overlapping pieces in parallel.
     - ramp bench (cpu_seconds, time_points), recorded in the README
   * - 6
     - A planted steering source at I minus the margin moved gm by only 13
       to 25 percent.
     - serious
     - The planted fault became the steering source drawn with half its
       fingers, and was then replaced (row 19).
     - See row 19.
   * - 7
     - The planted ladder and layout faults could not fail their checks.
     - serious
     - The lowest comparator's reference is labelled tap2, and a via is
       dropped from the latch's clock input.
     - The tap2 fault fails the model's missing codes at tt (row 20), and the
       via fault fails LVS of the unit.
   * - 8
     - Rows held on the extracted layout would pass on the schematic if a
       drawn cell lacked its layout key.
     - serious
     - Drawn cells get their layout keys, and an analog configuration judges
       DRC, LVS and extraction.
     - ``signoff/remtap_comparator.toml``, and the layout keys of the
       preamp and the unit in ``signoff/remtap.toml``.
   * - 9
     - The hv gate rating of 3.3 V at 27 C is exceeded at avdd of 3.6 V.
     - moderate
     - No margin is claimed. The ramp prints the largest gate-source
       voltage and the datasheet states the exceedance.
     - ramp bench (vgs_max_v at ff_cold)
   * - 10
     - The latch budget read 20 uW in one table and 80 uW in the power sum,
       and 200 ps of skew was called 0.25 LSB.
     - minor
     - The latch budget is 80 uW and the skew allowance is 225 ps.
     - None needed.
   * - 11
     - A comparator resolving late at mid-scale switches all four code bits
       as the output register samples, so code 15 or 0 can be registered
       for an input between codes 7 and 8.
     - serious
     - The encoder captures the 15 thermometer bits in flip-flops on clkd,
       votes and encodes the captured bits, and registers the code on the
       next clkd edge. The code has two clkd edges of latency.
     - ramp bench reads the code with that latency. The metastability bench
       holds the input within 1.2 uV of the trip level of unit 8 at tt and
       ss_hot (row metastable_codes).
   * - 12
     - The delay bench steps the input during precharge, so the preamp's lag
       leaves no trace, and delay_skew_ps misses the sampling skew that the
       SNDR model needs.
     - serious
     - The sampling-skew bench runs the full-scale sine on the whole
       converter with the clock held low and takes each tap's sampling
       delay, rising and falling, from its preamp output's zero crossing.
     - skew bench at every corner (row sampling_skew). delay_skew_ps stays
       the spread of the latch delay only.
   * - 13
     - After a long stay near a rail the third pair's tail must recover
       before the decision, which steps of 50 mV never exercise.
     - moderate
     - The delay bench also steps from 0.2 V and 2.8 V to 2 mV past each
       trip point, 5 ns before the clock edge, counts these in delay_max_ns
       and gives a wrong decision 99 ns.
     - delay bench (rail steps at every tap). No wrong decision at any corner,
       worst delay 1.2 ns at ss_hot.
   * - 14
     - Extracting the preamp and latch apart leaves out the unit's own wiring
       between them, which loads the high-impedance preamp outputs.
     - moderate
     - Extract remtap_comparator as a whole and use that netlist in the
       delay, ramp and model runs; keep the preamp's own extraction for the
       gm bench.
     - The unit is extracted whole and simulated in the offset, delay,
       skew, metastability, ramp and model benches.

A review of the landed converter and a simulation of the ladder's kick added
the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 15
     - The leaf schematics were grids of unconnected devices joined only by
       net labels, so the pairs, tails, folding and mirrors could not be seen.
     - moderate
     - Each leaf is redrawn as a circuit, with wires for local connections
       and labels only for ports and long nets.
     - The sorted netlists before and after the redraw are equal device for
       device. ``make pictures`` renders the preamp and the latch.
   * - 16
     - CI took 346 CPU-minutes, so on a machine of 2 cores it could not land
       within its 120 minutes, and the next parts add about 60 more.
     - serious
     - The ramp runs at reltol 1e-3 with a largest step of 1/50 period, whose
       code records matched those at 1e-4 sample for sample. The offset and
       delay searches read the second decision at the end of its evaluation.
     - ``.ci/run`` on a clean clone, CPU time of each bench recorded in the
       README.
   * - 17
     - The offset and delay rows named the latch, while the unit that is drawn
       and extracted is the comparator.
     - moderate
     - The rows name remtap_comparator, which is listed with a netlist that
       holds its children while it is schematic.
     - offset and delay benches
   * - 18
     - Sampling delays taken from an AC group delay are one small-signal
       figure a tap, equal for both directions, while the ramp moves too
       slowly to test them at all.
     - serious
     - The skew bench takes them from one transient of the real sine on the
       whole converter. The model's delays are to come from the same kind of
       run.
     - skew bench. The model bench and the ramp take the model's delays and
       levels from the skew bench's own deck.
   * - 19
     - The half-finger steering fault moved gm by about 17 percent, inside
       the limit, and a constant folding imbalance cancels in the difference
       of the plus and minus 1 mV sweeps, so neither fault could fail.
     - serious
     - The NMOS steering pair's gates are tied to a fixed bias, so the third
       PMOS pair never switches on near avss, and one fold sink is sized to
       starve near avss.
     - gm bench under each fault at every corner.
   * - 20
     - One missing bottom code costs only 2.3 dB of SNDR, above the row's
       23 dB, so the ladder-label fault could not fail the sndr row.
     - serious
     - The fault is aimed at the model's missing codes at tt, a row of the
       project's own (model_missing_codes).
     - model bench under the fault ladder_tap2.
   * - 21
     - With unknown inputs and clock, a reset of the output register alone
       leaves the capture register's unknown bits to reach the code.
     - serious
     - rst_n clears the capture register too.
     - logic bench, reset test in Icarus (row logic_reset).
   * - 22
     - A skew bench that drove every tap at 0.18 V/ns overstated the delay
       at taps 1 and 15, where the sine's slope is 0.068 V/ns.
     - minor
     - The skew bench runs the real sine, so each tap sees its own slope.
     - skew bench
   * - 23
     - The ladder's kick. Under the full-scale sine with the clock held low,
       the input pairs of fifteen preamps coupled the input's slope into the
       8 kohm ladder and moved tap 8 by 202 mV. The sampling delays spread
       over 1152 ps at tt against 225 ps.
     - serious
     - A ladder of a quarter of the resistance, the PMOS pairs' bodies on
       avdd, smaller input pairs, and a 20 kohm resistor in each NMOS pair
       drain that delays the NMOS path to match the PMOS pairs' folded path
       (Design failures, The ladder's kick).
     - skew bench at every corner (row sampling_skew), met at tt and
       ff_cold on the extracted unit and open at ss_cold and ss_hot.
   * - 24
     - A model whose static levels come from comparator units simulated on
       their own sources cannot see a wiring slip in the flash level, such
       as a unit wired to the wrong tap, nor the ladder's kick.
     - serious
     - The model's levels and delays come from one DC sweep and one
       transient of the whole remtap_flash with one input and the real
       ladder, run by the model bench and the ramp at their own corner and
       mismatch sample.
     - model bench (rows sndr and model_missing_codes, fault ladder_tap2)
       and ramp (row model_agreement).
   * - 25
     - The fold cascodes shared vbpc with the tail cascodes, which left
       the fold mirror 32 to 58 mV into triode at ss and 3.0 V. The
       mirror copied 0.87 to 0.89 of its current instead of 1.07, the
       PMOS path lost about a fifth of its gain, and the output common
       mode spread by 96 mV at ss_cold and 108 mV at ss_hot.
     - serious
     - The fold cascodes and sinks have bias lines of their own (vbpf,
       vbnfc, vbnf), and the sinks are degenerated. Every fold, mirror
       and output-cascode device keeps 0.1 V of Vds minus Vdsat over the
       whole range.
     - gm bench at every corner (rows headroom and output_cm_spread).
   * - 26
     - The least-margin rule as first written failed by design, because
       at the rails the tails of the pair that is off sit in triode, and
       at mid-rail the steering sources do.
     - moderate
     - The rule covers folds, mirrors and output cascodes over the whole
       range, the tails only where their pair carries 90 % of its
       current, and the steering sources not at all. Each group is
       printed apart.
     - gm bench (row tail_source_headroom, after row 38).
   * - 27
     - Offset ran at tt only, where gm is highest. At ss_hot the landed
       design gave 9.9, 11.0 and 10.0 mV at taps 1, 8 and 15.
     - moderate
     - Offset rows at ss_hot with a design target of 8 mV, and device-group shares measured one group at a time (Design failures, Offset
       shares by device group).
     - offset bench at tt and ss_hot, 30 samples.
   * - 28
     - Bringing the fold current down to 1.5I would empty a folding
       branch at full differential drive, and the node would then need
       about 10 ns to refill.
     - serious
     - The fold sinks carry 2.3I.
     - gm bench (rows fold_branch_current and return_current), fault
       starved_fold.
   * - 29
     - The sampling-skew figure counted a delay that every tap shares as
       skew, and a bound on each tap's level error alone lets two
       neighbouring taps differ by twice the allowance.
     - serious
     - sampling_skew_ps is the spread of each tap's mean of rising and
       falling delay. sampling_error_mv is the larger of the largest
       level error and the largest difference between neighbouring taps
       in one direction. The old spread is still printed.
     - skew bench at every corner (rows sampling_skew and
       sampling_error), tests of the skew script.
   * - 30
     - The crossings page came from the schematic design with 40 kohm
       drain resistors, before the unit was drawn.
     - moderate
     - ``make crossings`` was run again on the redrawn unit, and the page
       names its commit.
     - ``make crossings`` (outside CI).
   * - 31
     - The drawn unit came from a router of its own, with the fold sinks
       46 um apart, the NMOS input quads 1 um off centre, tail trunks
       across rows of the other type, resistor rows without end dummies,
       and the down-shift inverter's ties inside the analog ring.
     - serious
     - The unit is drawn by a script of its own from a table of sizes and
       hand-written track lists, with the sinks, cascodes and mirrors
       interleaved across both sides, every quad centred, each type's
       tails beside its pairs, dummies at both ends of the resistor row,
       and the inverter in a ring of its own.
     - unit configuration (DRC, LVS, rows on the symmetry of outp and
       outn, the folding nodes and the latch's nodes, preamp wiring and
       area), fault clock_via.
   * - 32
     - The ``tool:`` row on the rule script was not true, because signoff
       accepts a command bench that lists no cell.
     - moderate
     - The rule script runs as such a bench with rows of the project's
       own, and the row is gone.
     - rules bench (rows substrate_tie_distance, wide_space_violations,
       kit_drc_violations).
   * - 33
     - The starved-fold fault claimed that one sink could not be
       undersized alone.
     - minor
     - The fault undersizes MNFN alone, in the schematic and the layout
       script.
     - fault starved_fold.
   * - 34
     - The model's levels leave out the latch's own offset.
     - moderate
     - The offset bench prints each unit's preamp-only level beside its
       trip point. The model's levels now carry each latch's own trip point
       (row 42).
     - offset bench, model bench.
   * - 35
     - The logic bench drove the bare encoder, not the model.
     - moderate
     - The bench drives the encoder through remtap_model with a real-number input whose expected code it knows, bubbles and sparkles
       included.
     - logic bench in Verilator and Icarus, fault vote_off_by_one.
   * - 36
     - A power-down that pulls the bias lines to their rails could not
       wake within 200 ns, and a test that holds the input mid-code could
       pass a dead converter.
     - moderate
     - The power-down belongs to the drawn macro and is not part of this
       design. Its plan keeps the bias cell running and opens series
       switches in the preamps.
     - none in this design.
   * - 37
     - 240 CPU-minutes does not fit a machine of 2 cores within 120
       minutes.
     - minor
     - CI is held to 200 CPU-minutes of user and system time on a clean
       clone.
     - ``.ci/run`` timed on a clean clone (``doc/ci_time.rst``).
   * - 38
     - The tail rule could not be met by any design. A pair turns off near
       its rail because its tail leaves saturation, the cascode first, so
       where the pair still carries 90 % its cascode was 0.22 to 0.27 V in
       triode at every corner. Read on the tail sources where their own
       cascode is saturated, the NMOS sources kept only 61 mV at ss_hot.
     - serious
     - The rule holds the main and third pairs' tail sources to 0.1 V of
       Vds minus Vdsat over the common mode where their own cascode is
       saturated. MNBC is narrowed from 1.8 to 1.5 um, which raises vbnc by
       42 mV, and the common-mode window where both main tails are
       saturated keeps its 0.15 V at ss_hot.
     - gm bench at every corner (row tail_source_headroom), ``make
       crossings``.
   * - 39
     - While the preamps are unbiased the latches decide all ones. With
       rst_n released at 25 ns and ibias arriving at 150 ns at tt, the
       registered code read 15 for every conversion up to 400 ns, which a
       current-trip path takes as a trip.
     - serious
     - A bias detector raises bias_ok once the reference current is
       present, and the encoder's ready output rises a count of clkd
       cycles later. The code reads 0 while ready is low.
     - ready bench at tt and ss_cold (rows ready_low_codes and
       ready_wrong_codes), bias detector bench at every corner, logic
       bench.
   * - 40
     - ready stays high through a bias loss with the clock stopped if the
       detector reaches the count only through clkd flops, and the lines
       then recharge for 250 to 400 ns with ready high. A count sized at
       50 MS/s lasts only 0.625 of that at 80 MS/s.
     - serious
     - The detector's low level clears the synchroniser, the count, ready
       and the code at once, and only its release passes two clkd flops.
       The count is sized from the slowest bias line's settling at 80 MS/s.
     - logic bench (a one-cycle drop and a drop with the clock stopped),
       fault ready_count_not_cleared, ready bench.
   * - 41
     - The new work did not fit the CPU budget. A ready bench of three
       cases at four corners is about 45 CPU-minutes, and the 5-bit
       product needs about 70 beside a 4-bit run of 168.
     - serious
     - The ramps step only near each transition, the 80 MS/s ramp at 1/8
       LSB, the converter benches' encoder counts one cycle, the ready
       bench runs at tt and ss_cold with its fault on the logic bench, and
       each bench's share is measured and tabled.
     - ``.ci/run`` timed on a clean clone (``doc/ci_time.rst``).
   * - 42
     - A latch-offset run for the model by a staircase of 1 mV would take
       8 to 12 CPU-minutes, 70 to 110 for the model bench's nine runs.
     - serious
     - The fifteen latches of a sample are searched alone and at once by
       halving, each at its unit's output common mode behind its load, in
       under a CPU-minute. One recorded run sets the model's levels beside
       the offset bench's sigma.
     - model bench and ramp, ``make latch-check``.
   * - 43
     - ready rose with wrong codes on a slow avdd ramp below range. Skew
       rows with clk held low read as sampling skew.
     - minor
     - The datasheet asks for rst_n low until supplies are in range and
       names the held clock.
     - none
