Crossings
=========

These figures come from one run of ``make crossings`` on commit 3a6b633,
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
     - 1.863727 ns
     - at most 4
     - schematic
   * - delay
     - ff_slow_passives
     - 1.435638 ns
     - at most 4
     - schematic
   * - delay
     - ss_cold_high
     - 1.563978 ns
     - at most 4
     - schematic
   * - delay
     - ss_fast_passives
     - 1.820309 ns
     - at most 4
     - schematic
   * - delay
     - ss_hot_high_core
     - 2.193333 ns
     - at most 4
     - schematic
   * - fold_branch_current
     - ff_hot_low
     - 2.75 uA
     - at least 1
     - schematic
   * - fold_branch_current
     - ff_slow_passives
     - 2.607 uA
     - at least 1
     - schematic
   * - fold_branch_current
     - ss_cold_high
     - 2.351 uA
     - at least 1
     - schematic
   * - fold_branch_current
     - ss_fast_passives
     - 2.375 uA
     - at least 1
     - schematic
   * - fold_branch_current
     - ss_hot_high_core
     - 2.828 uA
     - at least 1
     - schematic
   * - gm_flatness
     - ff_hot_low
     - 11.288 %
     - at most 20
     - schematic
   * - gm_flatness
     - ff_slow_passives
     - 9.889 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_cold_high
     - 10.766 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_fast_passives
     - 9.847 %
     - at most 20
     - schematic
   * - gm_flatness
     - ss_hot_high_core
     - 10.289 %
     - at most 20
     - schematic
   * - headroom
     - ff_hot_low
     - 0.3501 V
     - at least 0.1
     - schematic
   * - headroom
     - ff_slow_passives
     - 0.2671 V
     - at least 0.1
     - schematic
   * - headroom
     - ss_cold_high
     - 0.241 V
     - at least 0.1
     - schematic
   * - headroom
     - ss_fast_passives
     - 0.3045 V
     - at least 0.1
     - schematic
   * - headroom
     - ss_hot_high_core
     - 0.3166 V
     - at least 0.1
     - schematic
   * - output_cm_spread
     - ff_hot_low
     - 51.94 mV
     - at most 100
     - schematic
   * - output_cm_spread
     - ff_slow_passives
     - 47.17 mV
     - at most 100
     - schematic
   * - output_cm_spread
     - ss_cold_high
     - 40.34 mV
     - at most 100
     - schematic
   * - output_cm_spread
     - ss_fast_passives
     - 44.37 mV
     - at most 100
     - schematic
   * - output_cm_spread
     - ss_hot_high_core
     - 57.79 mV
     - at most 100
     - schematic
   * - return_current
     - ff_hot_low
     - 2.555 uA
     - at least 1
     - schematic
   * - return_current
     - ff_slow_passives
     - 2.413 uA
     - at least 1
     - schematic
   * - return_current
     - ss_cold_high
     - 2.235 uA
     - at least 1
     - schematic
   * - return_current
     - ss_fast_passives
     - 2.22 uA
     - at least 1
     - schematic
   * - return_current
     - ss_hot_high_core
     - 2.612 uA
     - at least 1
     - schematic
   * - sampling_error
     - ff_hot_low
     - 18.716 mV
     - at most 40.6
     - schematic
   * - sampling_error
     - ff_slow_passives
     - 21.032 mV
     - at most 40.6
     - schematic
   * - sampling_error
     - ss_cold_high
     - 23.586 mV
     - at most 40.6
     - schematic
   * - sampling_error
     - ss_fast_passives
     - 21.84 mV
     - at most 40.6
     - schematic
   * - sampling_error
     - ss_hot_high_core
     - 24.086 mV
     - at most 40.6
     - schematic
   * - sampling_skew
     - ff_hot_low
     - 245.61 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ff_slow_passives
     - 110.66 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_cold_high
     - 111.44 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_fast_passives
     - 257.42 ps
     - at most 225
     - schematic
   * - sampling_skew
     - ss_hot_high_core
     - 217.11 ps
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
