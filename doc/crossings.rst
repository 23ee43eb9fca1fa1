Crossings of the operating ranges
=================================

The sign-off corners pair slow transistors with high poly resistance and capacitance, low supply and
either temperature end, and fast ones with the opposite. The crossings below are the other ends that
the specification's ranges allow: slow and cold at 1.98 V (``ss_cold_1v98``), fast and hot at 1.62 V
(``ff_hot_1v62``), and passives against transistors at both temperature ends (``ss_rclow_*`` with
low resistance and capacitance, ``ff_rchigh_*`` with high). Each block's shortest bench was run once
at each of them, outside CI, by ``make crossings`` (``signoff sim`` on the configurations in
``signoff/crossings/``):

- ``fuse_bias``: ``bias_startup``, ``loop`` and ``powerdown`` in the core
- ``fuse_sense``, ``fuse_ladder``, ``fuse_switch`` and ``fuse_schmitt`` in the core: ``trip`` and
  ``fuse_stress``
- ``fuse_latch`` and ``fuse_buf``: ``strobe`` in the core
- each drawn leaf alone: ``sense_trip``, ``ladder_dc``, ``hysteresis_wc``, ``bias_vtrip``,
  ``switch_ron``, ``buf_delay`` and ``latch_strobe``, the first two on 30 fixed-seed mismatch samples
  as in sign-off

The core benches simulate ``fuse_read`` as one extracted cell.

Every figure is judged against the row of the sign-off configuration, and a miss is listed as it
came out. This page is written by ``tools/crossings_table.py`` from those runs.

signoff/crossings/fuse_macro.toml
---------------------------------

Netlists extracted: ``fuse_read``; schematic: ``sky130_fd_sc_hd__buf_2``.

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
     - 0.5307 
     - 0.5307 
     - at most 0.8
     - configured
     - met
   * - ``beta_loop_gain``
     - ff_rchigh_cold
     - 1
     - 0.4859 
     - 0.4859 
     - at most 0.8
     - configured
     - met
   * - ``beta_loop_gain``
     - ff_rchigh_hot
     - 1
     - 0.4939 
     - 0.4939 
     - at most 0.8
     - configured
     - met
   * - ``beta_loop_gain``
     - ss_cold_1v98
     - 1
     - 0.4811 
     - 0.4811 
     - at most 0.8
     - configured
     - met
   * - ``beta_loop_gain``
     - ss_rclow_cold
     - 1
     - 0.5339 
     - 0.5339 
     - at most 0.8
     - configured
     - met
   * - ``beta_loop_gain``
     - ss_rclow_hot
     - 1
     - 0.544 
     - 0.544 
     - at most 0.8
     - configured
     - met
   * - ``bias_startup``
     - ff_hot_1v62
     - 3
     - 0 us
     - 0.187 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_cold
     - 3
     - 0 us
     - 0.2718 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_hot
     - 3
     - 0 us
     - 0.2185 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_cold_1v98
     - 3
     - 0 us
     - 0.2972 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_cold
     - 3
     - 0 us
     - 0.2691 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_hot
     - 3
     - 0 us
     - 0.2143 us
     - at most 1
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_hot_1v62
     - 8
     - 0.0656 V
     - 0.2899 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_cold
     - 8
     - 0.06271 V
     - 0.2822 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_hot
     - 8
     - 0.06318 V
     - 0.279 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_cold_1v98
     - 8
     - 0.06567 V
     - 0.294 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_cold
     - 8
     - 0.07751 V
     - 0.2962 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_hot
     - 8
     - 0.06833 V
     - 0.3023 V
     - at most 0.4
     - schematic
     - met
   * - ``loop_phase_margin``
     - ff_hot_1v62
     - 3
     - 72.88 deg
     - 73.44 deg
     - at least 45
     - configured
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_cold
     - 3
     - 76.2 deg
     - 76.65 deg
     - at least 45
     - configured
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_hot
     - 3
     - 74.83 deg
     - 75.27 deg
     - at least 45
     - configured
     - met
   * - ``loop_phase_margin``
     - ss_cold_1v98
     - 3
     - 76.79 deg
     - 77.22 deg
     - at least 45
     - configured
     - met
   * - ``loop_phase_margin``
     - ss_rclow_cold
     - 3
     - 75.37 deg
     - 75.92 deg
     - at least 45
     - configured
     - met
   * - ``loop_phase_margin``
     - ss_rclow_hot
     - 3
     - 73.48 deg
     - 74.02 deg
     - at least 45
     - configured
     - met
   * - ``powerdown_current``
     - ff_hot_1v62
     - 1
     - 0.2874 uA
     - 0.2874 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_cold
     - 1
     - 0.0002892 uA
     - 0.0002892 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_hot
     - 1
     - 0.3685 uA
     - 0.3685 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_cold_1v98
     - 1
     - 0.0002751 uA
     - 0.0002751 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_cold
     - 1
     - 0.0001925 uA
     - 0.0001925 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_hot
     - 1
     - 0.01471 uA
     - 0.01471 uA
     - at most 5
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_hot_1v62
     - 3
     - 0.4192 V
     - 0.5827 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_cold
     - 3
     - 0.7211 V
     - 0.8462 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_hot
     - 3
     - 0.8757 V
     - 1.029 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_cold_1v98
     - 3
     - 0.5694 V
     - 0.6879 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_cold
     - 3
     - 0.1508 V
     - 0.2763 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_hot
     - 3
     - 0.2594 V
     - 0.4187 V
     - at least 0.05
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_hot_1v62
     - 3
     - 0.926 ns
     - 10.79 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_cold
     - 3
     - 0.599 ns
     - 17.14 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_hot
     - 3
     - 0.659 ns
     - 21.74 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_cold_1v98
     - 4
     - 0.925 ns
     - 18.3 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_cold
     - 4
     - 1.623 ns
     - 10.41 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_hot
     - 4
     - 1.47 ns
     - 11.51 ns
     - at most 40
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_hot_1v62
     - 1
     - 3055 Ohm
     - 3055 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_cold
     - 1
     - 3774 Ohm
     - 3774 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_hot
     - 1
     - 3953 Ohm
     - 3953 Ohm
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
     - 3074 Ohm
     - 3074 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_hot_1v62
     - 1
     - 891.5 Ohm
     - 891.5 Ohm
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
     - 850.3 Ohm
     - 850.3 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_hot
     - 1
     - 898.5 Ohm
     - 898.5 Ohm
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
     - 2164 Ohm
     - 2164 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_hot
     - 1
     - 2272 Ohm
     - 2272 Ohm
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
     - 1679 Ohm
     - 1679 Ohm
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
     - 1758 Ohm
     - 1758 Ohm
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
     - 2272 Ohm
     - 2272 Ohm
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
     - 1679 Ohm
     - 1679 Ohm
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

signoff/crossings/fuse_bias.toml
--------------------------------

Netlists extracted: ``fuse_bias``.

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
   * - ``bias_vtrip``
     - ff_hot_1v62
     - 1
     - 0.1884 V
     - 0.1884 V
     - 0.15 to 0.25
     - layout
     - met
   * - ``bias_vtrip``
     - ff_rchigh_cold
     - 1
     - 0.1908 V
     - 0.1908 V
     - 0.15 to 0.25
     - layout
     - met
   * - ``bias_vtrip``
     - ff_rchigh_hot
     - 1
     - 0.1707 V
     - 0.1707 V
     - 0.15 to 0.25
     - layout
     - met
   * - ``bias_vtrip``
     - ss_cold_1v98
     - 1
     - 0.2005 V
     - 0.2005 V
     - 0.15 to 0.25
     - layout
     - met
   * - ``bias_vtrip``
     - ss_rclow_cold
     - 1
     - 0.2108 V
     - 0.2108 V
     - 0.15 to 0.25
     - layout
     - met
   * - ``bias_vtrip``
     - ss_rclow_hot
     - 1
     - 0.1985 V
     - 0.1985 V
     - 0.15 to 0.25
     - layout
     - met

signoff/crossings/fuse_switch.toml
----------------------------------

Netlists extracted: ``fuse_switch``.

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
   * - ``switch_ron``
     - ff_hot_1v62
     - 1
     - 47.89 Ohm
     - 47.89 Ohm
     - at most 60
     - layout
     - met
   * - ``switch_ron``
     - ff_rchigh_cold
     - 1
     - 17.97 Ohm
     - 17.97 Ohm
     - at most 60
     - layout
     - met
   * - ``switch_ron``
     - ff_rchigh_hot
     - 1
     - 37.91 Ohm
     - 37.91 Ohm
     - at most 60
     - layout
     - met
   * - ``switch_ron``
     - ss_cold_1v98
     - 1
     - 23.68 Ohm
     - 23.68 Ohm
     - at most 60
     - layout
     - met
   * - ``switch_ron``
     - ss_rclow_cold
     - 1
     - 32.14 Ohm
     - 32.14 Ohm
     - at most 60
     - layout
     - met
   * - ``switch_ron``
     - ss_rclow_hot
     - 1
     - 48.05 Ohm
     - 48.05 Ohm
     - at most 60
     - layout
     - met

signoff/crossings/fuse_buf.toml
-------------------------------

Netlists extracted: ``fuse_buf``, ``sky130_fd_sc_hd__buf_2``.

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
   * - ``buf_delay``
     - ff_hot_1v62
     - 1
     - 0.3939 ns
     - 0.3939 ns
     - at most 2
     - layout
     - met
   * - ``buf_delay``
     - ff_rchigh_cold
     - 1
     - 0.2613 ns
     - 0.2613 ns
     - at most 2
     - layout
     - met
   * - ``buf_delay``
     - ff_rchigh_hot
     - 1
     - 0.2821 ns
     - 0.2821 ns
     - at most 2
     - layout
     - met
   * - ``buf_delay``
     - ss_cold_1v98
     - 1
     - 0.3217 ns
     - 0.3217 ns
     - at most 2
     - layout
     - met
   * - ``buf_delay``
     - ss_rclow_cold
     - 1
     - 0.5534 ns
     - 0.5534 ns
     - at most 2
     - layout
     - met
   * - ``buf_delay``
     - ss_rclow_hot
     - 1
     - 0.4985 ns
     - 0.4985 ns
     - at most 2
     - layout
     - met

signoff/crossings/fuse_latch.toml
---------------------------------

Netlists extracted: ``fuse_latch``, ``sky130_fd_sc_hd__buf_2``.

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
   * - ``latch_strobe``
     - ff_hot_1v62
     - 1
     - 0.436 ns
     - 0.436 ns
     - at most 3
     - layout
     - met
   * - ``latch_strobe``
     - ff_rchigh_cold
     - 1
     - 0.3109 ns
     - 0.3109 ns
     - at most 3
     - layout
     - met
   * - ``latch_strobe``
     - ff_rchigh_hot
     - 1
     - 0.3261 ns
     - 0.3261 ns
     - at most 3
     - layout
     - met
   * - ``latch_strobe``
     - ss_cold_1v98
     - 1
     - 0.4731 ns
     - 0.4731 ns
     - at most 3
     - layout
     - met
   * - ``latch_strobe``
     - ss_rclow_cold
     - 1
     - 0.7696 ns
     - 0.7696 ns
     - at most 3
     - layout
     - met
   * - ``latch_strobe``
     - ss_rclow_hot
     - 1
     - 0.7063 ns
     - 0.7063 ns
     - at most 3
     - layout
     - met
