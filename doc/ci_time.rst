CI time
=======

``bash .ci/run`` must finish within 120 minutes on a machine of 2 cores, so the
whole run is held to 200 CPU-minutes of user and system time. Longer sweeps
are make targets outside CI, with their results recorded in the datasheet
and in ``doc/crossings.rst``.

Latest run
----------

@LATEST@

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
