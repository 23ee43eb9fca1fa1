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
   * - ``beta_loop_gain``
     - ff_hot_1v62
     - 0.5329 
     - 0.5329 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ff_rchigh_cold
     - 0.488 
     - 0.488 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ff_rchigh_hot
     - 0.496 
     - 0.496 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ss_cold_1v98
     - 0.4806 
     - 0.4806 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ss_rclow_cold
     - 0.5326 
     - 0.5326 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ss_rclow_hot
     - 0.5434 
     - 0.5434 
     - at most 0.8
     - schematic
     - met
   * - ``bias_startup``
     - ff_hot_1v62
     - 0 us
     - 0.1217 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_cold
     - 0 us
     - 0.2462 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_hot
     - 0 us
     - 0.1668 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_cold_1v98
     - 0 us
     - 0.2592 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_cold
     - 0 us
     - 0.1887 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_hot
     - 0 us
     - 0.1356 us
     - at most 1
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_hot_1v62
     - 0.06641 V
     - 0.2952 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_cold
     - 0.06393 V
     - 0.286 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_hot
     - 0.06075 V
     - 0.2837 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_cold_1v98
     - 0.06701 V
     - 0.2978 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_cold
     - 0.07812 V
     - 0.3025 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_hot
     - 0.06899 V
     - 0.308 V
     - at most 0.4
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_hot_1v62
     - 73.64 deg
     - 74.23 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_cold
     - 77.03 deg
     - 77.49 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_hot
     - 75.65 deg
     - 76.1 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ss_cold_1v98
     - 77.25 deg
     - 77.7 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ss_rclow_cold
     - 75.65 deg
     - 76.25 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ss_rclow_hot
     - 73.94 deg
     - 74.52 deg
     - at least 45
     - schematic
     - met
   * - ``powerdown_current``
     - ff_hot_1v62
     - 0.291 uA
     - 0.291 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_cold
     - 0.000235 uA
     - 0.000235 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_hot
     - 0.3731 uA
     - 0.3731 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_cold_1v98
     - 0.0002208 uA
     - 0.0002208 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_cold
     - 0.0001479 uA
     - 0.0001479 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_hot
     - 0.01423 uA
     - 0.01423 uA
     - at most 5
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_hot_1v62
     - 0.4233 V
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
     - 0.8797 V
     - 1.032 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_cold_1v98
     - 0.5633 V
     - 0.682 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_cold
     - 0.1436 V
     - 0.2695 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_hot
     - 0.2589 V
     - 0.418 V
     - at least 0.05
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_hot_1v62
     - 0.574 ns
     - 9.687 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_cold
     - 0.381 ns
     - 15.24 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_hot
     - 0.426 ns
     - 18.85 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_cold_1v98
     - 0.544 ns
     - 16.37 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_cold
     - 0.894 ns
     - 9.322 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_hot
     - 0.859 ns
     - 10.47 ns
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
     - 3702 Ohm
     - 3702 Ohm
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
     - 2876 Ohm
     - 2876 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_hot
     - 3025 Ohm
     - 3025 Ohm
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
     - 1125 Ohm
     - 1125 Ohm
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
     - 879.4 Ohm
     - 879.4 Ohm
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
     - 2128 Ohm
     - 2128 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_hot
     - 2230 Ohm
     - 2230 Ohm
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
     - 1650 Ohm
     - 1650 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_hot
     - 1738 Ohm
     - 1738 Ohm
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
     - 2128 Ohm
     - 2128 Ohm
     - 1800 to 2200
     - schematic
     - stretch, met
   * - ``trip_normal_stretch``
     - ff_rchigh_hot
     - 2230 Ohm
     - 2230 Ohm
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
     - 1650 Ohm
     - 1650 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ss_rclow_hot
     - 1738 Ohm
     - 1738 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed

signoff/crossings/fuse_sense.toml
---------------------------------

``signoff sim`` exited with status 1 on this run, so a bench may have failed. Every figure that it printed is listed.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Least
     - Greatest
     - Limit
     - Netlist
     - Status
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 1
     - -1.017 %
     - -1.017 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 10
     - -0.9642 %
     - -0.9642 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 11
     - -0.7148 %
     - -0.7148 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 12
     - -0.8141 %
     - -0.8141 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 13
     - 0.2726 %
     - 0.2726 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 14
     - -1.405 %
     - -1.405 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 15
     - -0.6816 %
     - -0.6816 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 16
     - -1.003 %
     - -1.003 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 17
     - -1.115 %
     - -1.115 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 18
     - -1.631 %
     - -1.631 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 19
     - -0.9635 %
     - -0.9635 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 2
     - -0.4113 %
     - -0.4113 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 20
     - -1.318 %
     - -1.318 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 21
     - -0.3488 %
     - -0.3488 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 22
     - -0.3886 %
     - -0.3886 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 23
     - -1.8 %
     - -1.8 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 24
     - -0.7581 %
     - -0.7581 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 25
     - -0.4472 %
     - -0.4472 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 26
     - -0.8027 %
     - -0.8027 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 27
     - -0.416 %
     - -0.416 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 28
     - -1.027 %
     - -1.027 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 29
     - -0.4061 %
     - -0.4061 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 3
     - -1.619 %
     - -1.619 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 30
     - 0.6653 %
     - 0.6653 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 4
     - -1.166 %
     - -1.166 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 5
     - -0.6548 %
     - -0.6548 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 6
     - -1.408 %
     - -1.408 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 7
     - -0.5861 %
     - -0.5861 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 8
     - -0.9007 %
     - -0.9007 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_hot_1v62 sample 9
     - -1.661 %
     - -1.661 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 1
     - -1.162 %
     - -1.162 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 10
     - -1.076 %
     - -1.076 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 11
     - -0.6408 %
     - -0.6408 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 12
     - -0.8926 %
     - -0.8926 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 13
     - 0.2439 %
     - 0.2439 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 14
     - -1.445 %
     - -1.445 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 15
     - -0.7517 %
     - -0.7517 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 16
     - -1.058 %
     - -1.058 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 17
     - -0.9491 %
     - -0.9491 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 18
     - -1.81 %
     - -1.81 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 19
     - -1.12 %
     - -1.12 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 2
     - -0.3819 %
     - -0.3819 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 20
     - -1.452 %
     - -1.452 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 21
     - -0.3445 %
     - -0.3445 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 22
     - -0.4919 %
     - -0.4919 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 23
     - -1.898 %
     - -1.898 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 24
     - -0.9446 %
     - -0.9446 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 25
     - -0.3266 %
     - -0.3266 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 26
     - -0.6336 %
     - -0.6336 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 27
     - -0.4339 %
     - -0.4339 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 28
     - -1.171 %
     - -1.171 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 29
     - -0.2865 %
     - -0.2865 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 3
     - -1.657 %
     - -1.657 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 30
     - 0.8938 %
     - 0.8938 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 4
     - -1.059 %
     - -1.059 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 5
     - -0.7882 %
     - -0.7882 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 6
     - -1.518 %
     - -1.518 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 7
     - -0.7247 %
     - -0.7247 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 8
     - -0.8421 %
     - -0.8421 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold sample 9
     - -1.854 %
     - -1.854 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 1
     - -2.606 %
     - -2.606 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 10
     - -2.55 %
     - -2.55 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 11
     - -2.255 %
     - -2.255 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 12
     - -2.407 %
     - -2.407 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 13
     - -1.374 %
     - -1.374 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 14
     - -2.935 %
     - -2.935 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 15
     - -2.277 %
     - -2.277 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 16
     - -2.566 %
     - -2.566 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 17
     - -2.6 %
     - -2.6 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 18
     - -3.188 %
     - -3.188 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 19
     - -2.56 %
     - -2.56 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 2
     - -1.992 %
     - -1.992 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 20
     - -2.888 %
     - -2.888 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 21
     - -1.937 %
     - -1.937 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 22
     - -2.012 %
     - -2.012 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 23
     - -3.321 %
     - -3.321 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 24
     - -2.378 %
     - -2.378 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 25
     - -1.992 %
     - -1.992 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 26
     - -2.303 %
     - -2.303 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 27
     - -2.012 %
     - -2.012 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 28
     - -2.616 %
     - -2.616 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 29
     - -1.958 %
     - -1.958 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 3
     - -3.13 %
     - -3.13 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 30
     - -0.9274 %
     - -0.9274 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 4
     - -2.664 %
     - -2.664 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 5
     - -2.262 %
     - -2.262 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 6
     - -2.958 %
     - -2.958 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 7
     - -2.198 %
     - -2.198 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 8
     - -2.433 %
     - -2.433 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot sample 9
     - -3.215 %
     - -3.215 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 1
     - -0.3183 %
     - -0.3183 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 10
     - -0.1975 %
     - -0.1975 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 11
     - 0.37 %
     - 0.37 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 12
     - 0.02928 %
     - 0.02928 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 13
     - 1.265 %
     - 1.265 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 14
     - -0.5639 %
     - -0.5639 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 15
     - 0.181 %
     - 0.181 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 16
     - -0.1438 %
     - -0.1438 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 17
     - 0.1015 %
     - 0.1015 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 18
     - -1.031 %
     - -1.031 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 19
     - -0.2793 %
     - -0.2793 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 2
     - 0.6384 %
     - 0.6384 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 20
     - -0.6163 %
     - -0.6163 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 21
     - 0.6449 %
     - 0.6449 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 22
     - 0.4267 %
     - 0.4267 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 23
     - -1.087 %
     - -1.087 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 24
     - -0.1053 %
     - -0.1053 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 25
     - 0.7334 %
     - 0.7334 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 26
     - 0.4238 %
     - 0.4238 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 27
     - 0.5531 %
     - 0.5531 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 28
     - -0.3208 %
     - -0.3208 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 29
     - 0.7719 %
     - 0.7719 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 3
     - -0.7913 %
     - -0.7913 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 30
     - 2.112 %
     - 2.112 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 4
     - -0.06172 %
     - -0.06172 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 5
     - 0.08498 %
     - 0.08498 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 6
     - -0.6858 %
     - -0.6858 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 7
     - 0.137 %
     - 0.137 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 8
     - 0.1469 %
     - 0.1469 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98 sample 9
     - -1.091 %
     - -1.091 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 1
     - 1.63 %
     - 1.63 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 10
     - 1.744 %
     - 1.744 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 11
     - 2.26 %
     - 2.26 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 12
     - 1.973 %
     - 1.973 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 13
     - 3.254 %
     - 3.254 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 14
     - 1.327 %
     - 1.327 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 15
     - 2.128 %
     - 2.128 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 16
     - 1.772 %
     - 1.772 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 17
     - 1.936 %
     - 1.936 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 18
     - 0.8908 %
     - 0.8908 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 19
     - 1.678 %
     - 1.678 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 2
     - 2.565 %
     - 2.565 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 20
     - 1.315 %
     - 1.315 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 21
     - 2.582 %
     - 2.582 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 22
     - 2.398 %
     - 2.398 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 23
     - 0.799 %
     - 0.799 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 24
     - 1.87 %
     - 1.87 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 25
     - 2.622 %
     - 2.622 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 26
     - 2.272 %
     - 2.272 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 27
     - 2.497 %
     - 2.497 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 28
     - 1.625 %
     - 1.625 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 29
     - 2.669 %
     - 2.669 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 3
     - 1.081 %
     - 1.081 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 30
     - 4.032 %
     - 4.032 %
     - -4 to 4
     - layout
     - MISSED
   * - ``sense_trip_error``
     - ss_rclow_cold sample 4
     - 1.791 %
     - 1.791 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 5
     - 2.048 %
     - 2.048 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 6
     - 1.228 %
     - 1.228 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 7
     - 2.106 %
     - 2.106 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 8
     - 2.029 %
     - 2.029 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold sample 9
     - 0.832 %
     - 0.832 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 1
     - 0.2732 %
     - 0.2732 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 10
     - 0.3446 %
     - 0.3446 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 11
     - 0.6713 %
     - 0.6713 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 12
     - 0.5217 %
     - 0.5217 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 13
     - 1.676 %
     - 1.676 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 14
     - -0.0968 %
     - -0.0968 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 15
     - 0.6623 %
     - 0.6623 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 16
     - 0.3264 %
     - 0.3264 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 17
     - 0.2875 %
     - 0.2875 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 18
     - -0.3833 %
     - -0.3833 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 19
     - 0.3251 %
     - 0.3251 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 2
     - 0.9834 %
     - 0.9834 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 20
     - -0.03758 %
     - -0.03758 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 21
     - 1.03 %
     - 1.03 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 22
     - 0.9537 %
     - 0.9537 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 23
     - -0.5322 %
     - -0.5322 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 24
     - 0.532 %
     - 0.532 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 25
     - 0.9716 %
     - 0.9716 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 26
     - 0.6094 %
     - 0.6094 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 27
     - 0.9592 %
     - 0.9592 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 28
     - 0.2665 %
     - 0.2665 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 29
     - 1.012 %
     - 1.012 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 3
     - -0.3223 %
     - -0.3223 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 30
     - 2.184 %
     - 2.184 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 4
     - 0.2073 %
     - 0.2073 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 5
     - 0.6544 %
     - 0.6544 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 6
     - -0.1298 %
     - -0.1298 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 7
     - 0.72 %
     - 0.72 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 8
     - 0.4726 %
     - 0.4726 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot sample 9
     - -0.4254 %
     - -0.4254 %
     - -4 to 4
     - layout
     - met

signoff/crossings/fuse_ladder.toml
----------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Least
     - Greatest
     - Limit
     - Netlist
     - Status
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 1
     - -1.197 %
     - 0.04793 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 10
     - -0.4449 %
     - 0.2422 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 11
     - -0.7861 %
     - 0.05385 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 12
     - -0.3508 %
     - 1.083 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 13
     - -0.4749 %
     - 0.3533 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 14
     - -0.08973 %
     - 0.9039 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 15
     - 0.4699 %
     - 0.7987 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 16
     - 0.0768 %
     - 1.277 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 17
     - -0.2588 %
     - 0.6225 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 18
     - -1.004 %
     - -0.187 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 19
     - -0.4384 %
     - 0.5798 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 2
     - -0.5274 %
     - 0.04199 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 20
     - -0.3432 %
     - 0.3061 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 21
     - -0.2635 %
     - 0.3411 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 22
     - -0.3419 %
     - 0.463 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 23
     - -1.064 %
     - 0.3952 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 24
     - -0.7425 %
     - -0.04639 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 25
     - 0.2131 %
     - 1.295 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 26
     - 0.2219 %
     - 1.208 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 27
     - -0.5312 %
     - 0.3165 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 28
     - -0.6959 %
     - 0.4457 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 29
     - 0.1686 %
     - 0.6843 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 3
     - -0.1238 %
     - 0.3408 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 30
     - -0.04827 %
     - 0.4758 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 4
     - -0.4639 %
     - 0.7409 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 5
     - 0.15 %
     - 0.4149 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 6
     - 0.01482 %
     - 0.342 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 7
     - -0.1542 %
     - 0.3111 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 8
     - -0.9509 %
     - -0.1122 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_hot_1v62 sample 9
     - -0.404 %
     - -0.2056 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 1
     - -1.214 %
     - 0.04612 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 10
     - -0.4557 %
     - 0.2476 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 11
     - -0.7898 %
     - 0.05557 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 12
     - -0.346 %
     - 1.133 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 13
     - -0.4862 %
     - 0.3499 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 14
     - -0.1035 %
     - 0.9252 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 15
     - 0.4826 %
     - 0.8173 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 16
     - 0.08605 %
     - 1.32 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 17
     - -0.2638 %
     - 0.661 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 18
     - -1.019 %
     - -0.1837 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 19
     - -0.4438 %
     - 0.5818 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 2
     - -0.5457 %
     - 0.03144 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 20
     - -0.3459 %
     - 0.3218 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 21
     - -0.2675 %
     - 0.3461 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 22
     - -0.3631 %
     - 0.4792 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 23
     - -1.086 %
     - 0.3989 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 24
     - -0.7612 %
     - -0.03945 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 25
     - 0.212 %
     - 1.345 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 26
     - 0.2341 %
     - 1.243 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 27
     - -0.5416 %
     - 0.31 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 28
     - -0.7044 %
     - 0.4605 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 29
     - 0.1588 %
     - 0.7198 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 3
     - -0.1229 %
     - 0.351 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 30
     - -0.04565 %
     - 0.497 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 4
     - -0.5031 %
     - 0.7589 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 5
     - 0.1464 %
     - 0.4157 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 6
     - -0.006036 %
     - 0.3243 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 7
     - -0.1692 %
     - 0.3262 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 8
     - -0.9833 %
     - -0.1127 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold sample 9
     - -0.4027 %
     - -0.201 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 1
     - -1.185 %
     - 0.04913 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 10
     - -0.437 %
     - 0.2387 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 11
     - -0.7833 %
     - 0.05278 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 12
     - -0.3543 %
     - 1.046 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 13
     - -0.4672 %
     - 0.3555 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 14
     - -0.07942 %
     - 0.8885 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 15
     - 0.4603 %
     - 0.7847 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 16
     - 0.07001 %
     - 1.244 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 17
     - -0.2551 %
     - 0.5942 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 18
     - -0.9923 %
     - -0.1897 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 19
     - -0.4344 %
     - 0.5784 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 2
     - -0.514 %
     - 0.04925 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 20
     - -0.3408 %
     - 0.2954 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 21
     - -0.2605 %
     - 0.3381 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 22
     - -0.3264 %
     - 0.4511 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 23
     - -1.047 %
     - 0.3926 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 24
     - -0.7293 %
     - -0.05163 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 25
     - 0.2137 %
     - 1.258 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 26
     - 0.2135 %
     - 1.183 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 27
     - -0.5234 %
     - 0.3219 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 28
     - -0.6896 %
     - 0.4346 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 29
     - 0.1768 %
     - 0.6577 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 3
     - -0.1244 %
     - 0.3332 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 30
     - -0.05002 %
     - 0.4605 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 4
     - -0.4351 %
     - 0.7271 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 5
     - 0.1532 %
     - 0.4147 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 6
     - 0.03124 %
     - 0.3556 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 7
     - -0.1427 %
     - 0.3004 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 8
     - -0.9266 %
     - -0.1114 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot sample 9
     - -0.4055 %
     - -0.2093 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 1
     - -1.214 %
     - 0.04647 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 10
     - -0.4564 %
     - 0.2476 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 11
     - -0.7901 %
     - 0.05599 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 12
     - -0.3459 %
     - 1.134 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 13
     - -0.4862 %
     - 0.3503 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 14
     - -0.1033 %
     - 0.9258 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 15
     - 0.4835 %
     - 0.817 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 16
     - 0.08578 %
     - 1.321 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 17
     - -0.263 %
     - 0.6608 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 18
     - -1.019 %
     - -0.1841 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 19
     - -0.4435 %
     - 0.5814 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 2
     - -0.5467 %
     - 0.03168 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 20
     - -0.3463 %
     - 0.3215 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 21
     - -0.2673 %
     - 0.3451 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 22
     - -0.364 %
     - 0.4801 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 23
     - -1.086 %
     - 0.3982 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 24
     - -0.7605 %
     - -0.03976 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 25
     - 0.2127 %
     - 1.346 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 26
     - 0.234 %
     - 1.243 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 27
     - -0.5421 %
     - 0.31 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 28
     - -0.7047 %
     - 0.4603 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 29
     - 0.1581 %
     - 0.7202 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 3
     - -0.1223 %
     - 0.3518 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 30
     - -0.04553 %
     - 0.4974 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 4
     - -0.5037 %
     - 0.7591 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 5
     - 0.1456 %
     - 0.4156 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 6
     - -0.006082 %
     - 0.3242 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 7
     - -0.1687 %
     - 0.3263 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 8
     - -0.984 %
     - -0.1136 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98 sample 9
     - -0.4025 %
     - -0.2006 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 1
     - -1.227 %
     - 0.04514 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 10
     - -0.4641 %
     - 0.2514 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 11
     - -0.7928 %
     - 0.05657 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 12
     - -0.3413 %
     - 1.172 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 13
     - -0.4951 %
     - 0.3478 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 14
     - -0.1141 %
     - 0.9423 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 15
     - 0.4935 %
     - 0.832 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 16
     - 0.09365 %
     - 1.355 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 17
     - -0.267 %
     - 0.6904 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 18
     - -1.031 %
     - -0.1821 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 19
     - -0.4476 %
     - 0.5834 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 2
     - -0.5606 %
     - 0.02404 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 20
     - -0.3483 %
     - 0.3329 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 21
     - -0.2708 %
     - 0.3492 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 22
     - -0.3801 %
     - 0.4927 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 23
     - -1.103 %
     - 0.4015 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 24
     - -0.7754 %
     - -0.03441 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 25
     - 0.2121 %
     - 1.385 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 26
     - 0.2429 %
     - 1.27 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 27
     - -0.5501 %
     - 0.305 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 28
     - -0.7118 %
     - 0.4722 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 29
     - 0.1504 %
     - 0.7475 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 3
     - -0.1218 %
     - 0.3594 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 30
     - -0.04336 %
     - 0.5138 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 4
     - -0.5339 %
     - 0.773 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 5
     - 0.1428 %
     - 0.4161 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 6
     - -0.02254 %
     - 0.3102 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 7
     - -0.1811 %
     - 0.3376 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 8
     - -1.009 %
     - -0.1132 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold sample 9
     - -0.4009 %
     - -0.197 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 1
     - -1.197 %
     - 0.04795 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 10
     - -0.445 %
     - 0.2425 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 11
     - -0.7861 %
     - 0.0538 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 12
     - -0.3507 %
     - 1.084 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 13
     - -0.475 %
     - 0.3532 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 14
     - -0.08984 %
     - 0.904 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 15
     - 0.4702 %
     - 0.7989 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 16
     - 0.07681 %
     - 1.277 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 17
     - -0.2588 %
     - 0.6228 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 18
     - -1.004 %
     - -0.1871 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 19
     - -0.4384 %
     - 0.5798 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 2
     - -0.5277 %
     - 0.04185 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 20
     - -0.3431 %
     - 0.3062 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 21
     - -0.2634 %
     - 0.341 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 22
     - -0.3421 %
     - 0.4632 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 23
     - -1.064 %
     - 0.3952 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 24
     - -0.7426 %
     - -0.04636 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 25
     - 0.2131 %
     - 1.295 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 26
     - 0.2221 %
     - 1.208 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 27
     - -0.5314 %
     - 0.3166 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 28
     - -0.6963 %
     - 0.4458 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 29
     - 0.1685 %
     - 0.6844 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 3
     - -0.1237 %
     - 0.3412 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 30
     - -0.04818 %
     - 0.476 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 4
     - -0.4642 %
     - 0.7411 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 5
     - 0.1499 %
     - 0.4149 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 6
     - 0.0147 %
     - 0.3419 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 7
     - -0.1542 %
     - 0.3112 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 8
     - -0.9512 %
     - -0.1123 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot sample 9
     - -0.4042 %
     - -0.2056 %
     - -2.1 to 2.1
     - layout
     - met

signoff/crossings/fuse_schmitt.toml
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Least
     - Greatest
     - Limit
     - Netlist
     - Status
   * - ``schmitt_hysteresis_wc``
     - ff_hot_1v62
     - 117.9 mV
     - 117.9 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ff_rchigh_cold
     - 118 mV
     - 118 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ff_rchigh_hot
     - 118 mV
     - 118 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ss_cold_1v98
     - 148.6 mV
     - 148.6 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ss_rclow_cold
     - 148.5 mV
     - 148.5 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ss_rclow_hot
     - 148.5 mV
     - 148.5 mV
     - at least 100
     - layout
     - met
