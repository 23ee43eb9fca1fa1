Crossings of the operating ranges
=================================

The sign-off corners pair slow transistors with high poly resistance and capacitance, low supply and
either temperature end, and fast ones with the opposite. The crossings below are the other ends that
the specification's ranges allow: slow and cold at 1.98 V, fast and hot at 1.62 V, and passives against
transistors (ss with low resistance and capacitance, ff with high) at both temperature ends. Each
block's shortest bench was run once at each of them on the netlists named in each table, outside CI,
by ``make crossings`` (``signoff sim`` on the configurations in ``signoff/crossings/``). Every figure is
judged against the row of the sign-off configuration, and a miss is listed as it came out.

This page is written by ``tools/crossings_table.py`` from those runs.

signoff/crossings/fuse_macro.toml
---------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Least
     - Greatest
     - Limit
     - Netlist
     - Status
   * - ``bias_startup``
     - ff_hot_1v62
     - 0.1197 us
     - 0.1211 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_cold
     - 0.2416 us
     - 0.2457 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_hot
     - 0.1624 us
     - 0.1657 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_cold_1v98
     - 0.2576 us
     - 0.2591 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_cold
     - 0.1856 us
     - 0.1874 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_hot
     - 0.1347 us
     - 0.1352 us
     - at most 1
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_hot_1v62
     - 0.0668 V
     - 0.2936 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_cold
     - 0.06462 V
     - 0.286 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_hot
     - 0.06348 V
     - 0.282 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_cold_1v98
     - 0.06792 V
     - 0.2998 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_cold
     - 0.07862 V
     - 0.302 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_hot
     - 0.06939 V
     - 0.3076 V
     - at most 0.4
     - schematic
     - met
   * - ``powerdown_current``
     - ff_hot_1v62
     - 0.2898 uA
     - 0.2898 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_cold
     - 0.0001877 uA
     - 0.0001877 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_hot
     - 0.3719 uA
     - 0.3719 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_cold_1v98
     - 0.0001729 uA
     - 0.0001729 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_cold
     - 0.000105 uA
     - 0.000105 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_hot
     - 0.0139 uA
     - 0.0139 uA
     - at most 5
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_hot_1v62
     - 0.4235 V
     - 0.5861 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_cold
     - 0.7182 V
     - 0.8434 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_hot
     - 0.8799 V
     - 1.032 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_cold_1v98
     - 0.5627 V
     - 0.6818 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_cold
     - 0.143 V
     - 0.2692 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_hot
     - 0.2583 V
     - 0.4177 V
     - at least 0.05
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_hot_1v62
     - 0.613 ns
     - 6.898 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_cold
     - 0.401 ns
     - 9.829 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_hot
     - 0.449 ns
     - 11.97 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_cold_1v98
     - 0.586 ns
     - 10.35 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_cold
     - 0.972 ns
     - 6.698 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_hot
     - 0.926 ns
     - 7.523 ns
     - at most 40
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_hot_1v62
     - 3003 Ohm
     - 3003 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_cold
     - 3698 Ohm
     - 3698 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_hot
     - 3870 Ohm
     - 3870 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_cold_1v98
     - 3713 Ohm
     - 3713 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_cold
     - 2944 Ohm
     - 2944 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_hot
     - 3022 Ohm
     - 3022 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_hot_1v62
     - 873.3 Ohm
     - 873.3 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_rchigh_cold
     - 1070 Ohm
     - 1070 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_rchigh_hot
     - 1121 Ohm
     - 1121 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_cold_1v98
     - 1072 Ohm
     - 1072 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_cold
     - 834.4 Ohm
     - 834.4 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_hot
     - 885.1 Ohm
     - 885.1 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_normal``
     - ff_hot_1v62
     - 1729 Ohm
     - 1729 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_cold
     - 2126 Ohm
     - 2126 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_hot
     - 2229 Ohm
     - 2229 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_cold_1v98
     - 2133 Ohm
     - 2133 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_cold
     - 1651 Ohm
     - 1651 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_hot
     - 1746 Ohm
     - 1746 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal_stretch``
     - ff_hot_1v62
     - 1729 Ohm
     - 1729 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ff_rchigh_cold
     - 2126 Ohm
     - 2126 Ohm
     - 1800 to 2200
     - schematic
     - stretch, met
   * - ``trip_normal_stretch``
     - ff_rchigh_hot
     - 2229 Ohm
     - 2229 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ss_cold_1v98
     - 2133 Ohm
     - 2133 Ohm
     - 1800 to 2200
     - schematic
     - stretch, met
   * - ``trip_normal_stretch``
     - ss_rclow_cold
     - 1651 Ohm
     - 1651 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ss_rclow_hot
     - 1746 Ohm
     - 1746 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
