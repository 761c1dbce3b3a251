CI time
=======

``bash .ci/run`` must finish within 120 minutes on a machine of 2 cores, so the
whole run is held to 200 CPU-minutes of user and system time. Longer sweeps
are make targets outside CI, with their results recorded in the datasheet
and in ``doc/crossings.rst``.

Latest run
----------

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

Earlier runs
------------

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
