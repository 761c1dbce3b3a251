Crossings
=========

These figures come from one run of ``make crossings`` on commit 37bd449,
which runs the shortest bench of each block (gm for the preamp, delay for the
comparator unit, skew for the whole flash) at corners that cross the
specification's ranges beyond the locked corners. The comparator unit is its
extracted layout and the other cells are schematics. The corners are defined
in ``offline/remtap_offline.toml``. A row shown as missed there is kept here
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
     - 99.0 ns
     - at most 4
     - schematic
   * - delay
     - ff_slow_passives
     - 99.0 ns
     - at most 4
     - schematic
   * - delay
     - ss_cold_high
     - 99.0 ns
     - at most 4
     - schematic
   * - delay
     - ss_fast_passives
     - 99.0 ns
     - at most 4
     - schematic
   * - delay
     - ss_hot_high_core
     - 99.0 ns
     - at most 4
     - schematic
   * - fold_branch_current
     - ff_hot_low
     - 2.63 uA
     - at least 1
     - schematic
   * - fold_branch_current
     - ff_slow_passives
     - 2.517 uA
     - at least 1
     - schematic
   * - fold_branch_current
     - ss_cold_high
     - 2.317 uA
     - at least 1
     - schematic
   * - fold_branch_current
     - ss_fast_passives
     - 2.318 uA
     - at least 1
     - schematic
   * - fold_branch_current
     - ss_hot_high_core
     - 2.737 uA
     - at least 1
     - schematic
   * - gm_flatness
     - ff_hot_low
     - 15.075 %
     - at most 20
     - schematic
   * - gm_flatness
     - ff_slow_passives
     - 9.754 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_cold_high
     - 10.981 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_fast_passives
     - 9.848 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_hot_high_core
     - 12.718 %
     - at most 20
     - schematic
   * - headroom
     - ff_hot_low
     - 0.253 V
     - at least 0.1
     - schematic
   * - headroom
     - ff_slow_passives
     - 0.2315 V
     - at least 0.1
     - schematic
   * - headroom
     - ss_cold_high
     - 0.1944 V
     - at least 0.1
     - schematic
   * - headroom
     - ss_fast_passives
     - 0.2087 V
     - at least 0.1
     - schematic
   * - headroom
     - ss_hot_high_core
     - 0.2286 V
     - at least 0.1
     - schematic
   * - output_cm_spread
     - ff_hot_low
     - 50.18 mV
     - at most 100
     - schematic
   * - output_cm_spread
     - ff_slow_passives
     - 46.53 mV
     - at most 100
     - schematic
   * - output_cm_spread
     - ss_cold_high
     - 41.13 mV
     - at most 100
     - schematic
   * - output_cm_spread
     - ss_fast_passives
     - 49.36 mV
     - at most 100
     - schematic
   * - output_cm_spread
     - ss_hot_high_core
     - 62.32 mV
     - at most 100
     - schematic
   * - return_current
     - ff_hot_low
     - 2.553 uA
     - at least 1
     - schematic
   * - return_current
     - ff_slow_passives
     - 2.411 uA
     - at least 1
     - schematic
   * - return_current
     - ss_cold_high
     - 2.233 uA
     - at least 1
     - schematic
   * - return_current
     - ss_fast_passives
     - 2.219 uA
     - at least 1
     - schematic
   * - return_current
     - ss_hot_high_core
     - 2.611 uA
     - at least 1
     - schematic
   * - sampling_error
     - ff_hot_low
     - 30.597 mV
     - at most 40.6
     - schematic
   * - sampling_error
     - ff_slow_passives
     - 29.981 mV
     - at most 40.6
     - schematic
   * - sampling_error
     - ss_cold_high
     - 33.279 mV
     - at most 40.6
     - schematic
   * - sampling_error
     - ss_fast_passives
     - 28.915 mV
     - at most 40.6
     - schematic
   * - sampling_error
     - ss_hot_high_core
     - 35.102 mV
     - at most 40.6
     - schematic
   * - sampling_skew
     - ff_hot_low
     - 253.58 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ff_slow_passives
     - 120.06 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_cold_high
     - 131.38 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_fast_passives
     - 257.03 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_hot_high_core
     - 254.63 ps
     - at most 225
     - schematic
   * - tail_headroom
     - ff_hot_low
     - -0.2787 V
     - at least 0.1
     - schematic
   * - tail_headroom
     - ff_slow_passives
     - -0.2474 V
     - at least 0.1
     - schematic
   * - tail_headroom
     - ss_cold_high
     - -0.2168 V
     - at least 0.1
     - schematic
   * - tail_headroom
     - ss_fast_passives
     - -0.2419 V
     - at least 0.1
     - schematic
   * - tail_headroom
     - ss_hot_high_core
     - -0.2742 V
     - at least 0.1
     - schematic
