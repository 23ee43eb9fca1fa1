Crossings of the operating ranges
=================================

The sign-off corners pair slow transistors with high poly resistance and capacitance, low supply and
either temperature end, and fast ones with the opposite. The crossings below are the other ends that
the specification's ranges allow: slow and cold at 1.98 V (``ss_cold_1v98``), fast and hot at 1.62 V
(``ff_hot_1v62``), and passives against transistors at both temperature ends (``ss_rclow_*`` with
low resistance and capacitance, ``ff_rchigh_*`` with high). Each block's shortest bench was run once
at each of them, outside CI, by ``make crossings`` (``signoff sim`` on the configurations in
``signoff/crossings/``):

- ``fuse_bias``: ``bias_startup``, ``loop`` and ``powerdown``
- ``fuse_sense``, ``fuse_ladder``, ``fuse_switch`` and ``fuse_schmitt`` in the core: ``trip`` and
  ``fuse_stress``
- ``fuse_latch`` and ``fuse_buf``: ``strobe``
- the drawn blocks alone: ``sense_trip``, ``ladder_dc`` and ``hysteresis_wc``, the first two on 30
  fixed-seed mismatch samples as in sign-off

Every figure is judged against the row of the sign-off configuration, and a miss is listed as it
came out. This page is written by ``tools/crossings_table.py`` from those runs.

signoff/crossings/fuse_macro.toml
---------------------------------

Netlists extracted: ``fuse_ladder``, ``fuse_schmitt``, ``fuse_sense``; schematic: ``fuse_bias``, ``fuse_buf``, ``fuse_latch``, ``fuse_switch``, ``sky130_fd_sc_hd__buf_2``.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Values
     - Least
     - Greatest
     - Limit
     - Netlist
     - Status
   * - ``beta_loop_gain``
     - ff_hot_1v62
     - 1
     - 0.5329 
     - 0.5329 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ff_rchigh_cold
     - 1
     - 0.488 
     - 0.488 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ff_rchigh_hot
     - 1
     - 0.496 
     - 0.496 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ss_cold_1v98
     - 1
     - 0.4806 
     - 0.4806 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ss_rclow_cold
     - 1
     - 0.5326 
     - 0.5326 
     - at most 0.8
     - schematic
     - met
   * - ``beta_loop_gain``
     - ss_rclow_hot
     - 1
     - 0.5434 
     - 0.5434 
     - at most 0.8
     - schematic
     - met
   * - ``bias_startup``
     - ff_hot_1v62
     - 3
     - 0 us
     - 0.1217 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_cold
     - 3
     - 0 us
     - 0.2462 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_hot
     - 3
     - 0 us
     - 0.1668 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_cold_1v98
     - 3
     - 0 us
     - 0.2592 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_cold
     - 3
     - 0 us
     - 0.1887 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_hot
     - 3
     - 0 us
     - 0.1356 us
     - at most 1
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_hot_1v62
     - 8
     - 0.06641 V
     - 0.2952 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_cold
     - 8
     - 0.06393 V
     - 0.286 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_hot
     - 8
     - 0.06075 V
     - 0.2837 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_cold_1v98
     - 8
     - 0.06701 V
     - 0.2978 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_cold
     - 8
     - 0.07812 V
     - 0.3025 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_hot
     - 8
     - 0.06899 V
     - 0.308 V
     - at most 0.4
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_hot_1v62
     - 3
     - 73.64 deg
     - 74.23 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_cold
     - 3
     - 77.03 deg
     - 77.49 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_hot
     - 3
     - 75.65 deg
     - 76.1 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ss_cold_1v98
     - 3
     - 77.25 deg
     - 77.7 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ss_rclow_cold
     - 3
     - 75.65 deg
     - 76.25 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ss_rclow_hot
     - 3
     - 73.94 deg
     - 74.52 deg
     - at least 45
     - schematic
     - met
   * - ``powerdown_current``
     - ff_hot_1v62
     - 1
     - 0.291 uA
     - 0.291 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_cold
     - 1
     - 0.000235 uA
     - 0.000235 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_hot
     - 1
     - 0.3731 uA
     - 0.3731 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_cold_1v98
     - 1
     - 0.0002208 uA
     - 0.0002208 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_cold
     - 1
     - 0.0001479 uA
     - 0.0001479 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_hot
     - 1
     - 0.01423 uA
     - 0.01423 uA
     - at most 5
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_hot_1v62
     - 3
     - 0.4232 V
     - 0.5861 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_cold
     - 3
     - 0.7182 V
     - 0.8433 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_hot
     - 3
     - 0.8797 V
     - 1.032 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_cold_1v98
     - 3
     - 0.5632 V
     - 0.682 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_cold
     - 3
     - 0.1436 V
     - 0.2695 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_hot
     - 3
     - 0.2589 V
     - 0.418 V
     - at least 0.05
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_hot_1v62
     - 3
     - 0.574 ns
     - 9.687 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_cold
     - 3
     - 0.381 ns
     - 15.24 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_hot
     - 3
     - 0.426 ns
     - 18.85 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_cold_1v98
     - 3
     - 0.544 ns
     - 16.37 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_cold
     - 3
     - 0.894 ns
     - 9.322 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_hot
     - 4
     - 0.859 ns
     - 10.47 ns
     - at most 40
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_hot_1v62
     - 1
     - 3050 Ohm
     - 3050 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_cold
     - 1
     - 3770 Ohm
     - 3770 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_hot
     - 1
     - 3926 Ohm
     - 3926 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_cold_1v98
     - 1
     - 3798 Ohm
     - 3798 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_cold
     - 1
     - 2949 Ohm
     - 2949 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_hot
     - 1
     - 3081 Ohm
     - 3081 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_hot_1v62
     - 1
     - 893.9 Ohm
     - 893.9 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_rchigh_cold
     - 1
     - 1088 Ohm
     - 1088 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_rchigh_hot
     - 1
     - 1138 Ohm
     - 1138 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_cold_1v98
     - 1
     - 1094 Ohm
     - 1094 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_cold
     - 1
     - 857.5 Ohm
     - 857.5 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_hot
     - 1
     - 903.4 Ohm
     - 903.4 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_normal``
     - ff_hot_1v62
     - 1
     - 1758 Ohm
     - 1758 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_cold
     - 1
     - 2163 Ohm
     - 2163 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_hot
     - 1
     - 2260 Ohm
     - 2260 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_cold_1v98
     - 1
     - 2176 Ohm
     - 2176 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_cold
     - 1
     - 1691 Ohm
     - 1691 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_hot
     - 1
     - 1774 Ohm
     - 1774 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal_stretch``
     - ff_hot_1v62
     - 1
     - 1758 Ohm
     - 1758 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ff_rchigh_cold
     - 1
     - 2163 Ohm
     - 2163 Ohm
     - 1800 to 2200
     - schematic
     - stretch, met
   * - ``trip_normal_stretch``
     - ff_rchigh_hot
     - 1
     - 2260 Ohm
     - 2260 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ss_cold_1v98
     - 1
     - 2176 Ohm
     - 2176 Ohm
     - 1800 to 2200
     - schematic
     - stretch, met
   * - ``trip_normal_stretch``
     - ss_rclow_cold
     - 1
     - 1691 Ohm
     - 1691 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ss_rclow_hot
     - 1
     - 1774 Ohm
     - 1774 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed

signoff/crossings/fuse_sense.toml
---------------------------------

Netlists extracted: ``fuse_sense``.

``signoff sim`` exited with status 1 on this run, so a bench may have failed. Every figure that it printed is listed.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Values
     - Least
     - Greatest
     - Limit
     - Netlist
     - Status
   * - ``sense_trip_error``
     - ff_hot_1v62
     - 30
     - -1.8 %
     - 0.6653 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold
     - 30
     - -1.898 %
     - 0.8938 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot
     - 30
     - -3.321 %
     - -0.9274 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98
     - 30
     - -1.091 %
     - 2.112 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold
     - 30
     - 0.799 %
     - 4.032 %
     - -4 to 4
     - layout
     - MISSED
   * - ``sense_trip_error``
     - ss_rclow_hot
     - 30
     - -0.5322 %
     - 2.184 %
     - -4 to 4
     - layout
     - met

signoff/crossings/fuse_ladder.toml
----------------------------------

Netlists extracted: ``fuse_ladder``.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Values
     - Least
     - Greatest
     - Limit
     - Netlist
     - Status
   * - ``ladder_ratio_error``
     - ff_hot_1v62
     - 90
     - -1.197 %
     - 1.295 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_cold
     - 90
     - -1.214 %
     - 1.345 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ff_rchigh_hot
     - 90
     - -1.185 %
     - 1.258 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_cold_1v98
     - 90
     - -1.214 %
     - 1.346 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_cold
     - 90
     - -1.227 %
     - 1.385 %
     - -2.1 to 2.1
     - layout
     - met
   * - ``ladder_ratio_error``
     - ss_rclow_hot
     - 90
     - -1.197 %
     - 1.295 %
     - -2.1 to 2.1
     - layout
     - met

signoff/crossings/fuse_schmitt.toml
-----------------------------------

Netlists extracted: ``fuse_schmitt``.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Values
     - Least
     - Greatest
     - Limit
     - Netlist
     - Status
   * - ``schmitt_hysteresis_wc``
     - ff_hot_1v62
     - 1
     - 117.9 mV
     - 117.9 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ff_rchigh_cold
     - 1
     - 118 mV
     - 118 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ff_rchigh_hot
     - 1
     - 118 mV
     - 118 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ss_cold_1v98
     - 1
     - 148.6 mV
     - 148.6 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ss_rclow_cold
     - 1
     - 148.5 mV
     - 148.5 mV
     - at least 100
     - layout
     - met
   * - ``schmitt_hysteresis_wc``
     - ss_rclow_hot
     - 1
     - 148.5 mV
     - 148.5 mV
     - at least 100
     - layout
     - met
