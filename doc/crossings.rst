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

- the 32-bit bank, from schematics: ``trip``, ``strobe``, ``fuse_stress``, ``powerdown``,
  ``bias_startup``, ``switch_hv_ron``, ``vppdet``, ``program`` and ``prog_supply``, at the same six
  crossings with the program supply ``vpp`` at the other end of 3.0 to 3.6 V (3.6 V with slow
  transistors, 3.0 V with fast ones, ``*_vpp36`` and ``*_vpp30``)

The core benches of the 8-bit macro simulate ``fuse_read`` as one extracted cell.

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
     - 0.4943 
     - 0.4943 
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
     - 0.4022 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_cold
     - 3
     - 0 us
     - 0.3759 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_hot
     - 3
     - 0 us
     - 0.3312 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_cold_1v98
     - 3
     - 0 us
     - 0.4134 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_cold
     - 3
     - 0 us
     - 0.5743 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_hot
     - 3
     - 0 us
     - 0.5298 us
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
     - 0.06568 V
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
     - 72.87 deg
     - 73.43 deg
     - at least 45
     - configured
     - met
   * - ``loop_phase_margin``
     - ff_rchigh_cold
     - 3
     - 76.17 deg
     - 76.62 deg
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
     - 76.82 deg
     - 77.25 deg
     - at least 45
     - configured
     - met
   * - ``loop_phase_margin``
     - ss_rclow_cold
     - 3
     - 75.36 deg
     - 75.91 deg
     - at least 45
     - configured
     - met
   * - ``loop_phase_margin``
     - ss_rclow_hot
     - 3
     - 73.48 deg
     - 74.01 deg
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
     - 0.5695 V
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
     - 11.52 ns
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
     - 850.5 Ohm
     - 850.5 Ohm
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
     - 2171 Ohm
     - 2171 Ohm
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
     - 1768 Ohm
     - 1768 Ohm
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
     - 2171 Ohm
     - 2171 Ohm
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
     - 1768 Ohm
     - 1768 Ohm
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

signoff/crossings/fuse_bank32.toml
----------------------------------

Netlists schematic: ``fuse_bias``, ``fuse_bit``, ``fuse_buf``, ``fuse_ladder``, ``fuse_latch``, ``fuse_schmitt``, ``fuse_sense``, ``fuse_switch_hv``, ``fuse_vppdet``, ``sky130_fd_sc_hd__buf_2``.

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
   * - ``bias_startup``
     - ff_hot_1v62_vpp30
     - 3
     - 0 us
     - 0.3524 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_cold_vpp30
     - 3
     - 0 us
     - 0.3562 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ff_rchigh_hot_vpp30
     - 3
     - 0 us
     - 0.3081 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_cold_1v98_vpp36
     - 3
     - 0 us
     - 0.3826 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_cold_vpp36
     - 3
     - 0 us
     - 0.4909 us
     - at most 1
     - schematic
     - met
   * - ``bias_startup``
     - ss_rclow_hot_vpp36
     - 3
     - 0 us
     - 0.4544 us
     - at most 1
     - schematic
     - met
   * - ``fuse_current_powerdown``
     - ff_hot_1v62_vpp30
     - 1
     - 0.0009251 uA
     - 0.0009251 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_powerdown``
     - ff_rchigh_cold_vpp30
     - 1
     - 3.224e-06 uA
     - 3.224e-06 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_powerdown``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.0009243 uA
     - 0.0009243 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_powerdown``
     - ss_cold_1v98_vpp36
     - 1
     - 3.928e-06 uA
     - 3.928e-06 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_powerdown``
     - ss_rclow_cold_vpp36
     - 1
     - 3.928e-06 uA
     - 3.928e-06 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_powerdown``
     - ss_rclow_hot_vpp36
     - 1
     - 0.0001656 uA
     - 0.0001656 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_fall``
     - ff_hot_1v62_vpp30
     - 1
     - 0.001227 uA
     - 0.001227 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_fall``
     - ff_rchigh_cold_vpp30
     - 1
     - 0.002034 uA
     - 0.002034 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_fall``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.001364 uA
     - 0.001364 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_fall``
     - ss_cold_1v98_vpp36
     - 1
     - 0.001956 uA
     - 0.001956 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_fall``
     - ss_rclow_cold_vpp36
     - 1
     - 0.001589 uA
     - 0.001589 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_fall``
     - ss_rclow_hot_vpp36
     - 1
     - 0.001646 uA
     - 0.001646 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_lost_in_pulse``
     - ff_hot_1v62_vpp30
     - 1
     - 0.0009709 uA
     - 0.0009709 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_lost_in_pulse``
     - ff_rchigh_cold_vpp30
     - 1
     - 0.0004188 uA
     - 0.0004188 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_lost_in_pulse``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.0009604 uA
     - 0.0009604 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_lost_in_pulse``
     - ss_cold_1v98_vpp36
     - 1
     - 0.0001904 uA
     - 0.0001904 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_lost_in_pulse``
     - ss_rclow_cold_vpp36
     - 1
     - 7.987e-05 uA
     - 7.987e-05 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_lost_in_pulse``
     - ss_rclow_hot_vpp36
     - 1
     - 0.0001968 uA
     - 0.0001968 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_ramp``
     - ff_hot_1v62_vpp30
     - 1
     - 0.009498 uA
     - 0.009498 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_ramp``
     - ff_rchigh_cold_vpp30
     - 1
     - 0.0221 uA
     - 0.0221 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_ramp``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.01236 uA
     - 0.01236 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_ramp``
     - ss_cold_1v98_vpp36
     - 1
     - 0.02914 uA
     - 0.02914 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_ramp``
     - ss_rclow_cold_vpp36
     - 1
     - 0.02386 uA
     - 0.02386 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vdd_ramp``
     - ss_rclow_hot_vpp36
     - 1
     - 0.01443 uA
     - 0.01443 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vpp_ramp``
     - ff_hot_1v62_vpp30
     - 1
     - 0.1724 uA
     - 0.1724 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vpp_ramp``
     - ff_rchigh_cold_vpp30
     - 1
     - 0.1918 uA
     - 0.1918 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vpp_ramp``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.1724 uA
     - 0.1724 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vpp_ramp``
     - ss_cold_1v98_vpp36
     - 1
     - 0.2108 uA
     - 0.2108 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vpp_ramp``
     - ss_rclow_cold_vpp36
     - 1
     - 0.2108 uA
     - 0.2108 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_current_vpp_ramp``
     - ss_rclow_hot_vpp36
     - 1
     - 0.1946 uA
     - 0.1946 uA
     - at most 100
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_hot_1v62_vpp30
     - 8
     - 0.06492 V
     - 0.3197 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_cold_vpp30
     - 8
     - 0.1063 V
     - 0.358 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ff_rchigh_hot_vpp30
     - 8
     - 0.1049 V
     - 0.3317 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_cold_1v98_vpp36
     - 8
     - 0.09329 V
     - 0.3584 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_cold_vpp36
     - 8
     - 0.07052 V
     - 0.3267 V
     - at most 0.4
     - schematic
     - met
   * - ``fuse_voltage``
     - ss_rclow_hot_vpp36
     - 8
     - 0.06298 V
     - 0.32 V
     - at most 0.4
     - schematic
     - met
   * - ``no_blow_with_vpp_at_vdd``
     - ff_hot_1v62_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``no_blow_with_vpp_at_vdd``
     - ff_rchigh_cold_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``no_blow_with_vpp_at_vdd``
     - ff_rchigh_hot_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``no_blow_with_vpp_at_vdd``
     - ss_cold_1v98_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``no_blow_with_vpp_at_vdd``
     - ss_rclow_cold_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``no_blow_with_vpp_at_vdd``
     - ss_rclow_hot_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``powerdown_current``
     - ff_hot_1v62_vpp30
     - 1
     - 0.357 uA
     - 0.357 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_cold_vpp30
     - 1
     - 0.0008131 uA
     - 0.0008131 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.4435 uA
     - 0.4435 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_cold_1v98_vpp36
     - 1
     - 0.0009185 uA
     - 0.0009185 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_cold_vpp36
     - 1
     - 0.0006305 uA
     - 0.0006305 uA
     - at most 5
     - schematic
     - met
   * - ``powerdown_current``
     - ss_rclow_hot_vpp36
     - 1
     - 0.02813 uA
     - 0.02813 uA
     - at most 5
     - schematic
     - met
   * - ``program_blow_100``
     - ff_hot_1v62_vpp30
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_100``
     - ff_rchigh_cold_vpp30
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_100``
     - ff_rchigh_hot_vpp30
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_100``
     - ss_cold_1v98_vpp36
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_100``
     - ss_rclow_cold_vpp36
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_100``
     - ss_rclow_hot_vpp36
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_250``
     - ff_hot_1v62_vpp30
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_250``
     - ff_rchigh_cold_vpp30
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_250``
     - ff_rchigh_hot_vpp30
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_250``
     - ss_cold_1v98_vpp36
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_250``
     - ss_rclow_cold_vpp36
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_blow_250``
     - ss_rclow_hot_vpp36
     - 1
     - 1 
     - 1 
     - at least 1
     - schematic
     - met
   * - ``program_current_100``
     - ff_hot_1v62_vpp30
     - 1
     - 10.3 mA
     - 10.3 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_100``
     - ff_rchigh_cold_vpp30
     - 1
     - 12.54 mA
     - 12.54 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_100``
     - ff_rchigh_hot_vpp30
     - 1
     - 10.38 mA
     - 10.38 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_100``
     - ss_cold_1v98_vpp36
     - 1
     - 15.75 mA
     - 15.75 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_100``
     - ss_rclow_cold_vpp36
     - 1
     - 15.5 mA
     - 15.5 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_100``
     - ss_rclow_hot_vpp36
     - 1
     - 12.61 mA
     - 12.61 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_250``
     - ff_hot_1v62_vpp30
     - 1
     - 7.755 mA
     - 7.755 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_250``
     - ff_rchigh_cold_vpp30
     - 1
     - 8.872 mA
     - 8.872 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_250``
     - ff_rchigh_hot_vpp30
     - 1
     - 7.779 mA
     - 7.779 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_250``
     - ss_cold_1v98_vpp36
     - 1
     - 10.87 mA
     - 10.87 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_250``
     - ss_rclow_cold_vpp36
     - 1
     - 10.83 mA
     - 10.83 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_current_250``
     - ss_rclow_hot_vpp36
     - 1
     - 9.465 mA
     - 9.465 mA
     - 6 to 20
     - schematic
     - met
   * - ``program_peak_current``
     - ff_hot_1v62_vpp30
     - 1
     - 10.3 mA
     - 10.3 mA
     - at most 25
     - schematic
     - met
   * - ``program_peak_current``
     - ff_rchigh_cold_vpp30
     - 1
     - 12.55 mA
     - 12.55 mA
     - at most 25
     - schematic
     - met
   * - ``program_peak_current``
     - ff_rchigh_hot_vpp30
     - 1
     - 10.38 mA
     - 10.38 mA
     - at most 25
     - schematic
     - met
   * - ``program_peak_current``
     - ss_cold_1v98_vpp36
     - 1
     - 15.77 mA
     - 15.77 mA
     - at most 25
     - schematic
     - met
   * - ``program_peak_current``
     - ss_rclow_cold_vpp36
     - 1
     - 15.54 mA
     - 15.54 mA
     - at most 25
     - schematic
     - met
   * - ``program_peak_current``
     - ss_rclow_hot_vpp36
     - 1
     - 12.68 mA
     - 12.68 mA
     - at most 25
     - schematic
     - met
   * - ``pulse_with_vpp_at_vdd``
     - ff_hot_1v62_vpp30
     - 1
     - 2.652 mA
     - 2.652 mA
     - at most 5
     - schematic
     - met
   * - ``pulse_with_vpp_at_vdd``
     - ff_rchigh_cold_vpp30
     - 1
     - 4.747 mA
     - 4.747 mA
     - at most 5
     - schematic
     - met
   * - ``pulse_with_vpp_at_vdd``
     - ff_rchigh_hot_vpp30
     - 1
     - 4.441 mA
     - 4.441 mA
     - at most 5
     - schematic
     - met
   * - ``pulse_with_vpp_at_vdd``
     - ss_cold_1v98_vpp36
     - 1
     - 3.766 mA
     - 3.766 mA
     - at most 5
     - schematic
     - met
   * - ``pulse_with_vpp_at_vdd``
     - ss_rclow_cold_vpp36
     - 1
     - 1.634 mA
     - 1.634 mA
     - at most 5
     - schematic
     - met
   * - ``pulse_with_vpp_at_vdd``
     - ss_rclow_hot_vpp36
     - 1
     - 2.005 mA
     - 2.005 mA
     - at most 5
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_hot_1v62_vpp30
     - 3
     - 0.4225 V
     - 0.5833 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_cold_vpp30
     - 3
     - 0.7226 V
     - 0.8465 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ff_rchigh_hot_vpp30
     - 3
     - 0.8772 V
     - 1.029 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_cold_1v98_vpp36
     - 3
     - 0.5703 V
     - 0.6879 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_cold_vpp36
     - 3
     - 0.1528 V
     - 0.2761 V
     - at least 0.05
     - schematic
     - met
   * - ``ref_sat_margin``
     - ss_rclow_hot_vpp36
     - 3
     - 0.2636 V
     - 0.419 V
     - at least 0.05
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_hot_1v62_vpp30
     - 3
     - 0.53 ns
     - 15.84 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_cold_vpp30
     - 3
     - 0.352 ns
     - 22.04 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ff_rchigh_hot_vpp30
     - 3
     - 0.394 ns
     - 26.71 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_cold_1v98_vpp36
     - 3
     - 0.497 ns
     - 23.25 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_cold_vpp36
     - 3
     - 0.821 ns
     - 14.78 ns
     - at most 40
     - schematic
     - met
   * - ``strobe_to_valid``
     - ss_rclow_hot_vpp36
     - 3
     - 0.783 ns
     - 16.83 ns
     - at most 40
     - schematic
     - met
   * - ``switch_hv_ron``
     - ff_hot_1v62_vpp30
     - 1
     - 71.95 Ohm
     - 71.95 Ohm
     - at most 100
     - schematic
     - met
   * - ``switch_hv_ron``
     - ff_rchigh_cold_vpp30
     - 1
     - 30.46 Ohm
     - 30.46 Ohm
     - at most 100
     - schematic
     - met
   * - ``switch_hv_ron``
     - ff_rchigh_hot_vpp30
     - 1
     - 51.33 Ohm
     - 51.33 Ohm
     - at most 100
     - schematic
     - met
   * - ``switch_hv_ron``
     - ss_cold_1v98_vpp36
     - 1
     - 35.9 Ohm
     - 35.9 Ohm
     - at most 100
     - schematic
     - met
   * - ``switch_hv_ron``
     - ss_rclow_cold_vpp36
     - 1
     - 60.07 Ohm
     - 60.07 Ohm
     - at most 100
     - schematic
     - met
   * - ``switch_hv_ron``
     - ss_rclow_hot_vpp36
     - 1
     - 89.95 Ohm
     - 89.95 Ohm
     - at most 100
     - schematic
     - met
   * - ``thin_oxide_prog_supply``
     - ff_hot_1v62_vpp30
     - 1
     - 0.1697 V
     - 0.1697 V
     - at most 0.3
     - schematic
     - met
   * - ``thin_oxide_prog_supply``
     - ff_rchigh_cold_vpp30
     - 1
     - 0.3211 V
     - 0.3211 V
     - at most 0.3
     - schematic
     - MISSED
   * - ``thin_oxide_prog_supply``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.1766 V
     - 0.1766 V
     - at most 0.3
     - schematic
     - met
   * - ``thin_oxide_prog_supply``
     - ss_cold_1v98_vpp36
     - 1
     - 0.3642 V
     - 0.3642 V
     - at most 0.3
     - schematic
     - MISSED
   * - ``thin_oxide_prog_supply``
     - ss_rclow_cold_vpp36
     - 1
     - 0.3596 V
     - 0.3596 V
     - at most 0.3
     - schematic
     - MISSED
   * - ``thin_oxide_prog_supply``
     - ss_rclow_hot_vpp36
     - 1
     - 0.2126 V
     - 0.2126 V
     - at most 0.3
     - schematic
     - met
   * - ``thin_oxide_program``
     - ff_hot_1v62_vpp30
     - 1
     - 0.0442 V
     - 0.0442 V
     - at most 0.3
     - schematic
     - met
   * - ``thin_oxide_program``
     - ff_rchigh_cold_vpp30
     - 1
     - 0.0573 V
     - 0.0573 V
     - at most 0.3
     - schematic
     - met
   * - ``thin_oxide_program``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.0528 V
     - 0.0528 V
     - at most 0.3
     - schematic
     - met
   * - ``thin_oxide_program``
     - ss_cold_1v98_vpp36
     - 1
     - 0.0691 V
     - 0.0691 V
     - at most 0.3
     - schematic
     - met
   * - ``thin_oxide_program``
     - ss_rclow_cold_vpp36
     - 1
     - 0.115 V
     - 0.115 V
     - at most 0.3
     - schematic
     - met
   * - ``thin_oxide_program``
     - ss_rclow_hot_vpp36
     - 1
     - 0.0504 V
     - 0.0504 V
     - at most 0.3
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_hot_1v62_vpp30
     - 1
     - 3061 Ohm
     - 3061 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_cold_vpp30
     - 1
     - 3771 Ohm
     - 3771 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ff_rchigh_hot_vpp30
     - 1
     - 3965 Ohm
     - 3965 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_cold_1v98_vpp36
     - 1
     - 3788 Ohm
     - 3788 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_cold_vpp36
     - 1
     - 2928 Ohm
     - 2928 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_high``
     - ss_rclow_hot_vpp36
     - 1
     - 3075 Ohm
     - 3075 Ohm
     - 2625 to 4375
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_hot_1v62_vpp30
     - 1
     - 891.2 Ohm
     - 891.2 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_rchigh_cold_vpp30
     - 1
     - 1086 Ohm
     - 1086 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ff_rchigh_hot_vpp30
     - 1
     - 1142 Ohm
     - 1142 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_cold_1v98_vpp36
     - 1
     - 1089 Ohm
     - 1089 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_cold_vpp36
     - 1
     - 849.2 Ohm
     - 849.2 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_margin_low``
     - ss_rclow_hot_vpp36
     - 1
     - 897.6 Ohm
     - 897.6 Ohm
     - 750 to 1250
     - schematic
     - met
   * - ``trip_normal``
     - ff_hot_1v62_vpp30
     - 1
     - 1760 Ohm
     - 1760 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_cold_vpp30
     - 1
     - 2162 Ohm
     - 2162 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ff_rchigh_hot_vpp30
     - 1
     - 2275 Ohm
     - 2275 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_cold_1v98_vpp36
     - 1
     - 2169 Ohm
     - 2169 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_cold_vpp36
     - 1
     - 1678 Ohm
     - 1678 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``trip_normal``
     - ss_rclow_hot_vpp36
     - 1
     - 1768 Ohm
     - 1768 Ohm
     - 1500 to 2500
     - schematic
     - met
   * - ``unselected_fuse``
     - ff_hot_1v62_vpp30
     - 1
     - 0.01011 mV
     - 0.01011 mV
     - at most 50
     - schematic
     - met
   * - ``unselected_fuse``
     - ff_rchigh_cold_vpp30
     - 1
     - 0.004804 mV
     - 0.004804 mV
     - at most 50
     - schematic
     - met
   * - ``unselected_fuse``
     - ff_rchigh_hot_vpp30
     - 1
     - 0.008108 mV
     - 0.008108 mV
     - at most 50
     - schematic
     - met
   * - ``unselected_fuse``
     - ss_cold_1v98_vpp36
     - 1
     - 0.01024 mV
     - 0.01024 mV
     - at most 50
     - schematic
     - met
   * - ``unselected_fuse``
     - ss_rclow_cold_vpp36
     - 1
     - 0.0007011 mV
     - 0.0007011 mV
     - at most 50
     - schematic
     - met
   * - ``unselected_fuse``
     - ss_rclow_hot_vpp36
     - 1
     - 0.006288 mV
     - 0.006288 mV
     - at most 50
     - schematic
     - met
   * - ``vppdet_disabled_current``
     - ff_hot_1v62_vpp30
     - 2
     - 18.03 nA
     - 19.19 nA
     - at most 100
     - schematic
     - met
   * - ``vppdet_disabled_current``
     - ff_rchigh_cold_vpp30
     - 2
     - 0.5143 nA
     - 0.5662 nA
     - at most 100
     - schematic
     - met
   * - ``vppdet_disabled_current``
     - ff_rchigh_hot_vpp30
     - 2
     - 18.03 nA
     - 19.19 nA
     - at most 100
     - schematic
     - met
   * - ``vppdet_disabled_current``
     - ss_cold_1v98_vpp36
     - 2
     - 0.5741 nA
     - 0.5803 nA
     - at most 100
     - schematic
     - met
   * - ``vppdet_disabled_current``
     - ss_rclow_cold_vpp36
     - 2
     - 0.5758 nA
     - 0.5809 nA
     - at most 100
     - schematic
     - met
   * - ``vppdet_disabled_current``
     - ss_rclow_hot_vpp36
     - 2
     - 2.787 nA
     - 2.844 nA
     - at most 100
     - schematic
     - met
   * - ``vppdet_low_at_vdd``
     - ff_hot_1v62_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_at_vdd``
     - ff_rchigh_cold_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_at_vdd``
     - ff_rchigh_hot_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_at_vdd``
     - ss_cold_1v98_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_at_vdd``
     - ss_rclow_cold_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_at_vdd``
     - ss_rclow_hot_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_disabled``
     - ff_hot_1v62_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_disabled``
     - ff_rchigh_cold_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_disabled``
     - ff_rchigh_hot_vpp30
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_disabled``
     - ss_cold_1v98_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_disabled``
     - ss_rclow_cold_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_low_disabled``
     - ss_rclow_hot_vpp36
     - 1
     - 0 
     - 0 
     - at most 0
     - schematic
     - met
   * - ``vppdet_trip``
     - ff_hot_1v62_vpp30
     - 1
     - 2.488 V
     - 2.488 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip``
     - ff_rchigh_cold_vpp30
     - 1
     - 2.28 V
     - 2.28 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip``
     - ff_rchigh_hot_vpp30
     - 1
     - 2.216 V
     - 2.216 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip``
     - ss_cold_1v98_vpp36
     - 1
     - 2.438 V
     - 2.438 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip``
     - ss_rclow_cold_vpp36
     - 1
     - 2.632 V
     - 2.632 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip``
     - ss_rclow_hot_vpp36
     - 1
     - 2.74 V
     - 2.74 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_high``
     - ff_hot_1v62_vpp30
     - 1
     - 2.472 V
     - 2.472 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_high``
     - ff_rchigh_cold_vpp30
     - 1
     - 2.28 V
     - 2.28 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_high``
     - ff_rchigh_hot_vpp30
     - 1
     - 2.216 V
     - 2.216 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_high``
     - ss_cold_1v98_vpp36
     - 1
     - 2.438 V
     - 2.438 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_high``
     - ss_rclow_cold_vpp36
     - 1
     - 2.61 V
     - 2.61 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_high``
     - ss_rclow_hot_vpp36
     - 1
     - 2.709 V
     - 2.709 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_low``
     - ff_hot_1v62_vpp30
     - 1
     - 2.488 V
     - 2.488 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_low``
     - ff_rchigh_cold_vpp30
     - 1
     - 2.288 V
     - 2.288 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_low``
     - ff_rchigh_hot_vpp30
     - 1
     - 2.226 V
     - 2.226 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_low``
     - ss_cold_1v98_vpp36
     - 1
     - 2.453 V
     - 2.453 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_low``
     - ss_rclow_cold_vpp36
     - 1
     - 2.632 V
     - 2.632 V
     - 2.2 to 2.8
     - schematic
     - met
   * - ``vppdet_trip_vdd_low``
     - ss_rclow_hot_vpp36
     - 1
     - 2.74 V
     - 2.74 V
     - 2.2 to 2.8
     - schematic
     - met
