CI time
=======

``bash .ci/run`` must finish within 120 minutes on a machine of 2 cores, so the
whole run is held to 200 CPU-minutes of user and system time. Longer sweeps
are make targets outside CI, with their results recorded in the datasheet
and in ``doc/crossings.rst``.

Latest run
----------

The clean run of ``bash .ci/run`` on commit bfcebce, in a fresh clone with a
copy of shared/ beside it, an empty HOME and CI=true, took 36 minutes of wall
time and 215 CPU-minutes (``/usr/bin/time -v``), over the cap of 200. Both
configurations ended ``SIGNOFF PASS``, the faults were caught 1 of 1 and 5 of
5, and the run exited 0. Its circuits are those of fa179c3 and its benches
those of e46e565 with the skew deck's title line changed, and no other work
shared the machine. Each bench's own count was 16 to 33 % higher than in the
fa179c3 run (the ramps 937 to 1037 CPU-seconds and 434 at 80 MS/s, the ready
bench 572 and 574, the model bench 151 to 175 a run).

The clean run of ``bash .ci/run`` on commit e46e565, in a fresh clone with a
copy of shared/ beside it and an empty HOME, took 32 minutes of wall time and
193 CPU-minutes, with both configurations at ``SIGNOFF PASS`` and exit status
0. Its circuits and benches are those of fa179c3, below. Each bench's own
count was 3 to 11 % higher than in that run (the ramps 772 to 846
CPU-seconds, the ready bench 521 and 522).

The run before it, on fa179c3, is the one that the README and the datasheet
record.

The clean run of ``bash .ci/run`` on commit fa179c3 with an empty HOME and
CI=true took 31 minutes of wall time and 184 CPU-minutes of user and system
time on 8 cores (``/usr/bin/time -v``), with no other work on the machine.
Both configurations ended ``SIGNOFF PASS`` and the run exited 0. The ramps'
own counts were 784, 807, 767 and 837 CPU-seconds at tt, ss_cold, ss_hot and
ff_cold, and 327 at 80 MS/s, 59 CPU-minutes in all. The ready bench counted
468 and 495 CPU-seconds at tt and ss_cold, and the model bench 125 to 145 a
run. The run before it, on commit 91317cb, took 184 CPU-minutes as well and
failed, because the latch deck of the ff_cold ramp stopped (Design failures,
Latch deck step control at ff_cold).

Shares by bench
---------------

Each bench below was run alone with ``signoff sim signoff/remtap.toml BENCH``
at the corners and samples of its rows, one after another on a clean clone
of commit f98d428 on a machine of 8 cores, and timed with
``/usr/bin/time``. The ramp, ready and model benches shared the machine
with a trial ramp of three ngspice processes for part of their time, and
the others had it to themselves. The figures are user and system time of the command and
every process it started. The ramp's figure includes its failed ff_cold run,
whose pieces ran to their end (Design failures, Latch deck step control at
ff_cold), and the model's parameter decks of the 80 MS/s ramp, about 2.7
CPU-minutes, which later commits leave out. The faults were not timed alone,
because ``signoff run --only faults`` first runs every bench again on a clean
copy.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU-minutes
   * - five ramps (four corners and 80 MS/s), with the model's parameter and
       latch decks
     - 62.5
   * - offset bench, 30 samples at tt and 30 at ss_hot
     - 36.6
   * - delay bench, four corners
     - 22.8
   * - model bench, four samples at ss_cold and ss_hot with their nominal
       runs, and one run at tt
     - 20.2
   * - ready bench, tt and ss_cold
     - 16.9
   * - metastability bench, tt and ss_hot
     - 9.9
   * - unit configuration (DRC, LVS, extraction, unit delay, symmetry,
       clock via fault)
     - 4.4
   * - sampling-skew bench, four corners
     - 4.2
   * - flow bench
     - 1.3
   * - rule script
     - 0.8
   * - Tcl tests
     - 0.8
   * - logic bench
     - 0.6
   * - builds
     - 0.4
   * - gm bench, four corners
     - 0.3
   * - bias detector bench, four corners
     - 0.1
   * - sum
     - 181.6

The 4-bit run is not within its target of 120 CPU-minutes. The ramps, the
80 MS/s ramp and the converter benches' encoder were cut (Design failures,
Cutting the CI time), and the ready bench and the latch decks were added,
about 17 and 11 CPU-minutes. Three further levers were tried and left out
because they moved trip points or decisions.

Earlier runs
------------

The clean run of ``bash .ci/run`` on commit f0c86a2 with an empty HOME took
37.5 minutes of wall time and 236.5 CPU-minutes of user and system time on 8
cores, over the budget of 200. It ended ``SIGNOFF OPEN`` with exit status 0.
The shares below are the benches' own counts where they print one. The
others are single runs of the same decks outside CI, with no other load, and
are lower than their share in CI, where the benches run side by side and each
takes more CPU time. The five ramps took 86.5 CPU-minutes in the run before
this one and 103.3 in this one with the same decks.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU-minutes
   * - five ramps (four corners and 80 MS/s), each with the model's
       parameter deck, own count
     - 103.3
   * - offset bench, 30 samples at tt and 30 at ss_hot, 42 to 46 s a
       sample alone
     - about 45
   * - delay bench, four corners, 411 to 507 s a corner alone
     - about 30
   * - model bench, eight samples at ss_cold and ss_hot and one run at tt,
       own count
     - 16.0
   * - metastability bench, tt and ss_hot, own count
     - 15.2
   * - sampling-skew bench, four corners
     - about 7
   * - unit configuration, flow and logic benches, faults, builds, gm bench,
       Tcl tests and rule script
     - the rest, about 20

The run before this one, on commit 2d487ae, took 285.6 CPU-minutes, of which
the offset bench with the default sparse solver took about 118 (Design
failures, CI time and the offset bench on the 18 kohm design).


The first clean run with the drawn unit took 232 CPU-minutes, of which the
five ramps took 137. With two ramp pieces instead of four the next clean run
took 216 CPU-minutes. The run before the unit was redrawn took 31 minutes of
wall time and 191 CPU-minutes on 8 cores. Its shares were read from the
benches' own counts where they print one, and otherwise from the processes'
CPU time sampled every 2 s.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU-minutes
   * - five ramps (four corners and 80 MS/s), each with the model's
       parameter deck
     - 80.1
   * - delay bench, four corners
     - 38.7
   * - offset bench, 30 samples
     - 29.6
   * - model bench, eight samples at ss_cold and ss_hot and one run at tt
     - 13.2
   * - metastability bench, tt and ss_hot
     - 11.6
   * - sampling-skew bench, four corners
     - 5.9
   * - unit configuration (DRC, LVS, extraction, unit delay, via fault)
     - 4.0
   * - circuit and logic faults
     - 1.3
   * - flow bench
     - 1.3
   * - logic bench
     - 0.2
   * - gm bench, layout, netlists, builds, Tcl tests, rule script
     - about 5
