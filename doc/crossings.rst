Crossings
=========

These figures come from one run of ``make crossings``, which runs the
shortest bench of each block (gm for the preamp, delay for the comparator
unit, skew for the whole flash) at corners that cross the specification's
ranges beyond the locked corners. The corners are defined in
``offline/remtap_offline.toml``. A row shown as missed there is kept here
as it was measured.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
     - Netlist
   * - delay
     - ff_hot_low
     - 1.011081 ns
     - at most 4
     - schematic
   * - delay
     - ff_slow_passives
     - 0.761676 ns
     - at most 4
     - schematic
   * - delay
     - ss_cold_high
     - 0.9347163 ns
     - at most 4
     - schematic
   * - delay
     - ss_fast_passives
     - 0.9867353 ns
     - at most 4
     - schematic
   * - delay
     - ss_hot_high_core
     - 1.129356 ns
     - at most 4
     - schematic
   * - gm_flatness
     - ff_hot_low
     - 7.706 %
     - at most 20
     - schematic
   * - gm_flatness
     - ff_slow_passives
     - 7.419 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_cold_high
     - 10.525 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_fast_passives
     - 9.43 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_hot_high_core
     - 8.101 %
     - at most 20
     - schematic
   * - sampling_skew
     - ff_hot_low
     - 178.79 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ff_slow_passives
     - 301.35 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_cold_high
     - 276.71 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_fast_passives
     - 206.87 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_hot_high_core
     - 226.23 ps
     - at most 225
     - schematic
