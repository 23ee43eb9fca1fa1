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
     - 0.1218 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_cold
     - 3
     - 0 us
     - 0.2463 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_hot
     - 3
     - 0 us
     - 0.1661 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_cold_1v98
     - 3
     - 0 us
     - 0.2595 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_cold
     - 3
     - 0 us
     - 0.1889 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_hot
     - 3
     - 0 us
     - 0.1357 us
     - at most 1
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_hot_1v62
     - 8
     - 0.06609 V
     - 0.2951 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_cold
     - 8
     - 0.06351 V
     - 0.2861 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_hot
     - 8
     - 0.06087 V
     - 0.2837 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_cold_1v98
     - 8
     - 0.06661 V
     - 0.298 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_cold
     - 8
     - 0.07788 V
     - 0.3025 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_hot
     - 8
     - 0.06874 V
     - 0.308 V
     - at most 0.4
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_hot_1v62
     - 2
     - 73.66 deg
     - 74.24 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_cold
     - 3
     - 77.03 deg
     - 77.5 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_hot
     - 3
     - 75.65 deg
     - 76.11 deg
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
     - 75.66 deg
     - 76.25 deg
     - at least 45
     - schematic
     - met
   * - ``loop_phase_margin``
     - ss_rclow_hot
     - 3
     - 73.96 deg
     - 74.52 deg
     - at least 45
     - schematic
     - met
   * - ``powerdown_current``
     - ff_hot_1v62
     - 1
     - 0.2851 uA
     - 0.2851 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_cold
     - 1
     - 0.0002428 uA
     - 0.0002428 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_hot
     - 1
     - 0.366 uA
     - 0.366 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_cold_1v98
     - 1
     - 0.0002287 uA
     - 0.0002287 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_cold
     - 1
     - 0.0001544 uA
     - 0.0001544 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_hot
     - 1
     - 0.01412 uA
     - 0.01412 uA
     - at most 5
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_hot_1v62
     - 3
     - 0.4092 V
     - 0.5738 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_cold
     - 3
     - 0.7121 V
     - 0.8382 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_hot
     - 3
     - 0.8661 V
     - 1.021 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_cold_1v98
     - 3
     - 0.5603 V
     - 0.6797 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_cold
     - 3
     - 0.1405 V
     - 0.2669 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_hot
     - 3
     - 0.2485 V
     - 0.4091 V
     - at least 0.05
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_hot_1v62
     - 3
     - 0.574 ns
     - 10.29 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_cold
     - 3
     - 0.381 ns
     - 16.52 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_hot
     - 3
     - 0.426 ns
     - 20.96 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_cold_1v98
     - 3
     - 0.544 ns
     - 17.5 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_cold
     - 3
     - 0.894 ns
     - 9.755 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_hot
     - 4
     - 0.859 ns
     - 11 ns
     - at most 40
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_hot_1v62
     - 1
     - 3056 Ohm
     - 3056 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_cold
     - 1
     - 3775 Ohm
     - 3775 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_hot
     - 1
     - 3955 Ohm
     - 3955 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_cold_1v98
     - 1
     - 3791 Ohm
     - 3791 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_cold
     - 1
     - 2929 Ohm
     - 2929 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_hot
     - 1
     - 3075 Ohm
     - 3075 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_hot_1v62
     - 1
     - 892 Ohm
     - 892 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_rchigh_cold
     - 1
     - 1087 Ohm
     - 1087 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_rchigh_hot
     - 1
     - 1142 Ohm
     - 1142 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_cold_1v98
     - 1
     - 1090 Ohm
     - 1090 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_cold
     - 1
     - 850.9 Ohm
     - 850.9 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_hot
     - 1
     - 899.3 Ohm
     - 899.3 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_normal``
     - ff_hot_1v62
     - 1
     - 1759 Ohm
     - 1759 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_cold
     - 1
     - 2164 Ohm
     - 2164 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_hot
     - 1
     - 2273 Ohm
     - 2273 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_cold_1v98
     - 1
     - 2170 Ohm
     - 2170 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_cold
     - 1
     - 1680 Ohm
     - 1680 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_hot
     - 1
     - 1769 Ohm
     - 1769 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal_stretch``
     - ff_hot_1v62
     - 1
     - 1759 Ohm
     - 1759 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ff_rchigh_cold
     - 1
     - 2164 Ohm
     - 2164 Ohm
     - 1800 to 2200
     - schematic
     - stretch, met
   * - ``trip_normal_stretch``
     - ff_rchigh_hot
     - 1
     - 2273 Ohm
     - 2273 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ss_cold_1v98
     - 1
     - 2170 Ohm
     - 2170 Ohm
     - 1800 to 2200
     - schematic
     - stretch, met
   * - ``trip_normal_stretch``
     - ss_rclow_cold
     - 1
     - 1680 Ohm
     - 1680 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed
   * - ``trip_normal_stretch``
     - ss_rclow_hot
     - 1
     - 1769 Ohm
     - 1769 Ohm
     - 1800 to 2200
     - schematic
     - stretch, missed

signoff/crossings/fuse_sense.toml
---------------------------------

Netlists extracted: ``fuse_sense``.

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
     - -1.402 %
     - 0.07425 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_cold
     - 30
     - -1.451 %
     - 0.1323 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ff_rchigh_hot
     - 30
     - -2.619 %
     - -1.219 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_cold_1v98
     - 30
     - -0.8138 %
     - 1.041 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_cold
     - 30
     - 0.8041 %
     - 2.65 %
     - -4 to 4
     - layout
     - met
   * - ``sense_trip_error``
     - ss_rclow_hot
     - 30
     - -0.3473 %
     - 1.252 %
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
