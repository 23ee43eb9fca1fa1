sector-fuse datasheet
=====================

sector-fuse reads an 8-bit bank of SKY130 poly fuses into a shadow register after reset. The
normal read threshold is 2 kOhm, held untrimmed over process, 1.62 to 1.98 V and -40 to 125 C,
because the macro delivers the chip's trim and cannot lean on it. Two margin reads at 1 kOhm and
3.5 kOhm let the production tester screen weak fuses.

These are engineering notes for the designers who place the macro and for test engineering. Every
figure names the run that made it and says whether it comes from the read model, from schematics
or from an extracted layout.

Function
--------

One sense path serves the eight fuses and reads them one at a time.

- The selected fuse and a tap of a res_high_po reference ladder are each held at the same clamped
  voltage (``VCLAMP`` less a threshold, 0.189 to 0.204 V on the reference leg at the normal trip
  over the five sign-off corners, from the ``model`` bench of the CI run, core extracted) by a
  matched pair of nfet_01v8 source followers.
- A pfet_01v8_lvt mirror, whose diode sits on the reference leg, compares the two currents. A fuse
  above the tap lets the sense node ``OUT`` rise, so a blown fuse reads 1.
- Matched 9.7 kOhm shunts on both legs (9698.5 Ohm at tt in the same ``model`` run) keep the
  clamps conducting when a fuse is blown or open.
  The trip stays at the tap resistance, because the shunts cancel, and the fuse voltage stays below
  0.4 V.
- A Schmitt trigger and a transparent latch resolve the bit onto ``DOUT``.
- The beta-multiplier reference ``fuse_bias`` sets ``VCLAMP`` through a Vgs multiplier on a replica
  of the clamp, decoupled by 5.1 pF of MIM capacitance.
- The SystemVerilog sequencer ``fuse_seq`` powers the core up, steps through the eight bits and
  loads the shadow register ``trim`` in one cycle at the end of a read.

The trip is a resistance ratio against the ladder, and the fuse has no temperature coefficient, so
the trip follows the ladder's poly over process and temperature. Nothing in the path is trimmed.

Ports
-----

The macro is the analog core ``fuse_read`` and the sequencer ``fuse_seq``. The chip sees the
sequencer's ports and the fuse terminals.

.. list-table:: Ports of ``fuse_seq``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - 20 MHz at most
   * - ``rst_n``
     - input
     - Asynchronous reset, active low. Its release starts a read
   * - ``mode[1:0]``
     - input
     - Test pins: 00 normal, 01 margin-low, 10 margin-high, 11 normal. Sampled when a read starts
   * - ``read``
     - input
     - A rising edge while idle starts another read, for the tester. Synchronised to ``clk``
   * - ``trim[7:0]``
     - output
     - Shadow register. Zero after reset, then the word of the last completed read
   * - ``valid``
     - output
     - Low from reset or from the start of a read until ``trim`` holds the new word
   * - ``dout``, ``pd``, ``sel[7:0]``, ``tap[2:0]``, ``srst``, ``strobe``
     - internal
     - Between ``fuse_seq`` and ``fuse_read``

.. list-table:: Ports of ``fuse_read``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VDD``, ``VSS``
     - supply
     - 1.62 to 1.98 V, shared with the logic
   * - ``FUSE0`` to ``FUSE7``
     - analog
     - Top terminal of each fuse. The other terminal is ``VSS``
   * - ``SEL0`` to ``SEL7``
     - input
     - One-hot fuse select
   * - ``TAP_LO``, ``TAP_NOM``, ``TAP_HI``
     - input
     - One-hot reference tap: 1 kOhm, 2 kOhm (1.94 kOhm nominal), 3.5 kOhm
   * - ``PD``
     - input
     - Analog power-down, active high
   * - ``SRST``
     - input
     - Holds the sense node low, active high
   * - ``STROBE``
     - input
     - Opens the output latch, active high
   * - ``DOUT``
     - output
     - Latched bit, 1 for a blown fuse

Every control input of ``fuse_read`` has a two-inverter buffer of its own.

Read sequence
-------------

A read starts at the release of ``rst_n``, or at a rising edge of ``read`` while the sequencer is
idle. The sequencer samples ``mode``, lowers ``valid`` and ``pd``, and waits 40 cycles (2 us at
20 MHz) for the bias and ``VCLAMP`` to settle. Each bit then takes four cycles:

1. ``sel[i]`` rises while ``srst`` still holds the sense node low.
2. ``srst`` falls and ``strobe`` rises, so the sense node is free and the latch is open.
3. ``strobe`` stays high.
4. ``strobe`` falls and the latch holds. ``srst`` rises one cycle later, so the latch is closed
   before the sense node is reset, and ``dout`` is sampled into the capture register.

After bit 7 the capture register is loaded into ``trim`` in one cycle, ``valid`` rises and ``pd``
rises. A whole read takes 74 cycles (3.7 us at 20 MHz), and ``trim`` never changes while ``valid``
is high. Every bit starts from the reset state of the sense node, so the read threshold is the trip
on rising resistance.

.. figure:: read_waveform.png

   The first read after reset at tt, bits 1 (5 kOhm) and 2 (500 Ohm), from ``make plots``
   (``signoff sim signoff/datasheet/trip.toml read_wave --corner tt``, sense stage, ladder and
   Schmitt extracted, the rest schematic).

In that run ``DOUT`` settles 5.88 ns after ``STROBE`` rises on the blown fuse and 0.56 ns after it
on the intact one, which the reset has already held low. The slowest case at the sign-off corners
is 23.04 ns at ss_hot (row ``strobe_to_valid``, in the CI run of the results table), against the
100 ns for which the latch is open.

Margin read
-----------

The tester screens weak fuses with three reads, and ``doc/margin_read.rst`` gives the pin-level
procedure.

1. Margin-low read (``mode`` 01, tap 1 kOhm). Every intact fuse must read 0.
2. Margin-high read (``mode`` 10, tap 3.5 kOhm). Every blown fuse must read 1.
3. Normal read (``mode`` 00). This word stays in ``trim``.

A bit whose margin word differs from its normal word is weak, and the part is rejected. The
procedure must end with the normal read, because ``trim`` keeps the word of the last completed
read. ``mode`` is sampled when a read starts, so it must be stable from before the ``read`` edge
until ``valid`` has fallen. A ``read`` held high past the end of a read starts no second read.

Power-down and start-up
-----------------------

With ``pd`` high the core draws no DC current. The start-up branch of the bias is disabled, the
bias gates are pulled to the rails, ``VCLAMP`` is pulled to ``VSS``, the mirror gate to ``VDD``,
and the sense node is held low, so the Schmitt input sits at a rail. The sequencer holds ``pd``
high from reset until a read starts and raises it again when ``trim`` is loaded.

When ``pd`` falls, or when the supply ramps with the core enabled, the beta multiplier's start-up
branch pulls it out of its zero-current state, and the bias and ``VCLAMP`` settle within 2%. The
sequencer waits 2 us before the first bit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Power-down current, ff_hot (``powerdown``)
     - 0.366 uA
     - at most 5 uA
   * - Settling after ``PD`` falls or a 10 ns supply ramp (``bias_startup``)
     - 0.317 us at ss_cold
     - at most 1 us
   * - Settling after a 100 us supply ramp, from its 99% point (``bias_startup``)
     - 0 at every corner (settled by then)
     - at most 1 us
   * - Read current, tt, 500 Ohm fuse (``read_current``)
     - 0.295 mA
     - at most 1.5 mA

These figures come from the CI run of the results table below, with the core extracted as
described there.

Trip over temperature and process
---------------------------------

The trip follows the ladder's res_high_po, whose body has a positive temperature coefficient and
whose heads have none, while the bench fuse has no temperature coefficient. The trip therefore
rises by about 5% from -40 to 125 C at each process corner, and the process and poly corners set
the spread. The slow corners take high poly resistance and the fast ones low, as the sign-off
corners pair them.

.. figure:: trip_temperature.png

   Normal and margin trips on rising fuse resistance against temperature, from ``make plots``
   (``signoff sim signoff/datasheet/trip.toml trip`` at 15 corners, sense stage, ladder and Schmitt
   extracted, the rest schematic).

The untrimmed normal trip stays inside 2 kOhm +/-25% everywhere. It does not meet the stretch window
of +/-10% (1.8 to 2.2 kOhm) at the outer corners, because the ladder alone moves by a factor of
1.110 to 1.189 at the slow corners and 0.839 to 0.898 at the fast ones (the kit's unit equation for
body and heads, hand calculation of the plan's budget), and nothing in the path is trimmed.

Read model
----------

The read model (``sector_fuse/model.py``, bench ``model``) predicts the trip from block figures
that the same run measures in the core at the corner, and the read-error rate from the sense node's
noise. Each figure is taken from the blocks as they are wired in ``fuse_read``:

- the ladder's tap resistance (a test current into each tap, with every switch open and the analog
  path powered down) and the shunt resistance of each leg,
- the on-resistance of the selected fuse switch and of the tap switch,
- the mirror ratio with ``OUT`` held at the Schmitt's rising threshold, and the clamp voltage
  difference between the legs (``V(SL) - V(RL)``),
- the Schmitt's rising threshold, from slow ramps on ``OUT``,
- the slope dV/dR of the sense node at the trip.

The legs are measured once, at the design point where the fuse equals its tap. The trip is then
the fuse resistance at which the fuse leg draws exactly the mirrored reference current:

::

   I_ref  = V_RL / (R_tap + R_on,tap) + V_RL / R_sh,RL
   R_trip = 1 / (M I_ref / (V_RL + dV_clamp) - 1 / R_sh,SL) - R_on,sel

where M is the mirror ratio. The bench compares this with the transistor trip of the same run, the
fuse resistance at which the operating point of the whole core brings ``OUT`` to the Schmitt's
rising threshold, and prints the difference as ``trip_error``. The row ``model_trip`` allows 10% at
every corner.

The CI run of the results table gave, per corner, the model trip against the transistor trip of
the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Normal, model / transistors (Ohm)
     - Margin-low (Ohm)
     - Margin-high (Ohm)
     - Worst ``trip_error``
     - Resistance noise, normal (Ohm rms)
   * - tt
     - 1952.3 / 1956.8
     - 980.3 / 985.5
     - 3407.8 / 3411.5
     - 0.53%
     - 0.48
   * - ss_cold
     - 2195.8 / 2210.1
     - 1102.5 / 1114.3
     - 3840.6 / 3860.3
     - 1.06%
     - 0.49
   * - ss_hot
     - 2316.2 / 2324.0
     - 1165.1 / 1174.6
     - 4039.8 / 4046.5
     - 0.81%
     - 0.72
   * - ff_cold
     - 1638.2 / 1639.6
     - 822.1 / 824.3
     - 2859.3 / 2859.3
     - 0.28%
     - 0.34
   * - ff_hot
     - 1731.0 / 1724.0
     - 869.9 / 867.4
     - 3014.9 / 3000.5
     - 0.48%
     - 0.48

The mirror ratio and the clamp difference are the largest terms. At ss_cold the mirror's output,
held at the Schmitt threshold, carries 0.9% less than its diode, and the fuse leg's clamp source
sits 1.9 mV above the reference leg's. Both move as the fuse leaves the design point, which the
model leaves out. Measuring the legs again at each solution until it settles brings the model within
0.01% of the transistors at every corner (scratch runs of the bench on the earlier mirror, before it
was fixed to one measurement), so that movement is the whole of the model's error. A model measured
at its own answer predicts nothing, so the bench measures once.

The noise is an estimate from ``.noise`` at the DC trip, since ngspice has no periodic noise
analysis and its devices are silent in transient. The output noise of ``OUT`` is integrated from
1 Hz to 5 MHz, the noise bandwidth of the 100 ns in which the sense node is free, and referred to
the fuse through dV/dR. The same run checks that the ladder's poly units make noise (their share at
``OUT`` is about that of the fuse), and that the ``.noise`` gain at its lowest frequency equals the
dV/dR of the operating points. A read errs only when the fuse lies within a few ohms of the trip.

.. figure:: error_rate.png

   Predicted read-error rate per read against the fuse's distance from the model trip at tt, from
   ``make plots`` (``signoff sim signoff/fuse_macro.toml model --corner tt``, model with noise from
   ``.noise``, sense stage, ladder and Schmitt extracted).

A timed read with the sequencer's own timing trips a little above the DC trip, because the sense
node has only the strobe window to rise. At ss_cold the first timed read that returns 1 lies 4.5 Ohm
(0.21%) above the DC trip (``signoff sim signoff/datasheet/model.toml timed_read --corner ss_cold``,
from ``make plots``, extracted sense stage, ladder and Schmitt). The model and the rows use the DC
trip, and the difference is far inside every margin.

Layout
------

The sense stage, the Schmitt trigger and the reference ladder are drawn by Magic Tcl scripts in
``mag/`` and simulated from their extracted layouts (capacitance only). The bias block, the switches,
the latch and the input buffers stay schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Matching
   * - ``fuse_sense``
     - 72.20 x 40.10
     - 2895
     - Mirror pair in two rows of fourteen fingers (AABBBBAAAABB over BBAAAABBBBAA), clamp pair
       ABBA over BAAB, end dummies tied off
   * - ``fuse_ladder``
     - 164.24 x 17.46
     - 2868
     - 49 units in one row, the centroids of the 1, 2 and 3.5 kOhm sections on the centre, the two
       shunts interleaved, a dummy at each end
   * - ``fuse_schmitt``
     - 11.48 x 11.26
     - 129
     - none needed

Each block has zero DRC errors and matches its schematic in LVS in its own sign-off configuration.
The ladder's straps and contacts cannot be seen by a capacitance-only extraction, so
``tools/ladder_straps.py`` computes them from the drawn geometry (``python3 tools/ladder_straps.py
mag/fuse_ladder.tcl 485``). Every junction is at most 1 Ohm (0.59 to 0.91 Ohm), and they add 0.18%
at the normal tap, inside the 0.3% line of the budget. The sizes are those of the drawn layouts and
the areas are ``CELL.area_um2`` of the blocks' own configurations in the CI run.

.. figure:: fuse_sense.png

   ``fuse_sense``: the mirror rows above, the clamp pair, reset and power-down devices below.

.. figure:: fuse_ladder.png

   ``fuse_ladder``: the seven ladder units in the centre, the shunt units outward, the straps on
   metal 1 to metal 4.

.. figure:: fuse_schmitt.png

   ``fuse_schmitt``.

Verification
------------

CI runs ``make test`` on a clean clone: the unit tests, the pending list, and ``signoff run`` on
``signoff/fuse_macro.toml`` and on the three drawn blocks' configurations. The macro's rows run the
whole core in ngspice at tt, ss_cold, ss_hot, ff_cold and ff_hot (slow corners with high poly
resistance and capacitance at 1.62 V, fast ones with low at 1.98 V), with the sense stage, ladder
and Schmitt extracted and the sequencer in d_cosim (Icarus) where a bench reads.

- ``read_pattern`` reads an alternating 500 Ohm and 5 kOhm pattern in all four mode codes, and
  counts a bit only when ``DOUT``, the tap line asserted at the core and ``trim`` all agree.
- ``trip`` reads each mode in a transient with a slowly rising bench fuse. ``trip_wc`` searches the
  normal trip's own worst-case parameter sets (beta = 3) at every corner, and ``doc/worst_case.rst``
  compares them with 30 fixed-seed Monte Carlo samples.
- ``strobe``, ``fuse_stress``, ``read_current``, ``powerdown`` and ``bias_startup`` hold the timing,
  fuse stress, current and start-up rows. ``loop`` cuts the ``VCLAMP`` regulator and the beta
  multiplier with a Tian probe inside the real core.
- ``model`` compares the read model with the transistors.
- ``logic`` runs a self-checking testbench of ``fuse_seq`` around a behavioural bank in Icarus,
  with fuses of 500 Ohm, 1.5 kOhm, 2.7 kOhm and 5 kOhm so that the three modes return three
  different words. It checks every bit of every read, that ``trim`` never changes while ``valid``
  is high, that a held ``read`` starts no second read, a re-read after a mode change, a reset in the
  middle of a read and the margin-read procedure, and a reset test counts unknown outputs.
- ``flow`` takes ``fuse_seq`` through the stock OpenROAD flow (sky130hd) at 20 MHz with a 5%
  derate, timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries.

Four planted faults are applied to copies of the project by the sign-off run, and each must fail a
row or a check:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - A sequencer that starts a read on the level of ``read``
     - ``read_typical`` and ``logic_failures``
   * - The margin-low and margin-high tap switches wired to each other's taps
     - ``trip_margin_low``
   * - The ladder's ``SL`` shunt wired to the reference line, which moves the model's shunt figures
     - ``trip_normal``
   * - The ladder's ``THI`` port strapped to the wrong unit's head
     - LVS of ``fuse_ladder``

Results
-------

Every figure in this table comes from one run of ``.ci/run`` on a clean clone, which ran
``signoff run`` on each configuration in ``signoff/`` in 545 s on 8 cores. The macro's rows simulate
the core with the sense stage, Schmitt trigger and ladder extracted (capacitance only) and the bias,
switches, latch and input buffers as schematics with their estimated wire loads, and with the
sequencer in d_cosim (Icarus) where a bench reads. signoff labels that mixed netlist "schematic" in
its own table, so the column below says which blocks were extracted. Each figure is the worst over
the corners that its row names, and rows marked own are the project's rows beside the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 30 18

   * - Row
     - Bench
     - Limit
     - Result
     - Netlist
   * - ``read_typical``, ``read_corners``
     - ``read_pattern``
     - 32 reads
     - 32 at every corner
     - core extracted
   * - ``trip_normal``
     - ``trip``
     - 1500 to 2500 Ohm
     - 1640.5 (ff_cold) to 2325.4 Ohm (ss_hot), 1957.8 at tt
     - core extracted
   * - ``trip_normal_wc``
     - ``trip_wc``
     - 1500 to 2500 Ohm
     - 1602.2 (ff corners) to 2379.9 Ohm (ss corners)
     - core extracted
   * - ``trip_normal_mismatch``
     - ``trip``, 30 fixed-seed samples
     - 1500 to 2500 Ohm
     - 1614.4 (ff_cold) to 2350.0 Ohm (ss_hot)
     - core extracted
   * - ``trip_normal_stretch`` (stretch)
     - ``trip``
     - 1800 to 2200 Ohm
     - missed at ss_cold, ss_hot, ff_cold and ff_hot
     - core extracted
   * - ``trip_margin_low``
     - ``trip``
     - 750 to 1250 Ohm
     - 824.6 (ff_cold) to 1175.1 Ohm (ss_hot), 985.9 at tt
     - core extracted
   * - ``trip_margin_high``
     - ``trip``
     - 2625 to 4375 Ohm
     - 2861.5 (ff_cold) to 4050.1 Ohm (ss_hot), 3414.4 at tt
     - core extracted
   * - ``strobe_to_valid``
     - ``strobe``
     - at most 40 ns
     - 23.04 ns (ss_hot, margin-high read of 5 kOhm)
     - core extracted
   * - ``fuse_voltage``
     - ``fuse_stress``
     - at most 0.4 V
     - 0.302 V (ff_hot)
     - core extracted
   * - ``read_current``
     - ``read_current``
     - at most 1.5 mA
     - 0.295 mA (tt)
     - core extracted
   * - ``powerdown_current``
     - ``powerdown``
     - at most 5 uA
     - 0.366 uA (ff_hot)
     - core extracted
   * - ``bias_startup``
     - ``bias_startup``
     - at most 1 us
     - 0.317 us (ss_cold); the 100 us ramp is settled by its 99% point at every corner
     - core extracted
   * - ``model_trip``
     - ``model``
     - at most 10%
     - 1.06% (ss_cold, margin-low), 0.65% on the normal trip
     - model against core extracted
   * - ``logic_failures``, ``logic_reads_checked``, ``logic_reset``
     - ``logic``
     - 0, at least 24, 0
     - 0 failures, 168 bits checked, 0 unknown outputs
     - RTL
   * - ``flow_violations``, ``flow_setup_slack``, ``flow_hold_slack``
     - ``flow``
     - 0, at least 0 ns, at least 0 ns
     - 0 violations, setup 37.23 ns (slow), hold 0.185 ns (fast)
     - stock flow, sky130hd
   * - ``ref_sat_margin`` (own)
     - ``trip``
     - at least 0.05 V
     - 0.214 V (ss_cold)
     - core extracted
   * - ``loop_phase_margin`` (own)
     - ``loop``
     - at least 45 degrees
     - 72.7 degrees (ff_hot)
     - core extracted
   * - ``beta_loop_gain`` (own)
     - ``loop``
     - at most 0.8
     - 0.529 (ff_hot)
     - core extracted
   * - ``sense_trip_error`` (own, ``fuse_sense``)
     - ``sense_trip``, 30 samples a corner
     - -4 to 4%
     - -2.49 (ff_hot) to 2.32% (ss_cold)
     - extracted
   * - ``ladder_ratio_error`` (own, ``fuse_ladder``)
     - ``ladder_dc``, 30 samples a corner
     - -2.1 to 2.1%
     - -1.23 to 1.38% (ff_cold)
     - extracted
   * - ``schmitt_hysteresis_wc`` (own, ``fuse_schmitt``)
     - ``hysteresis_wc``
     - at least 100 mV
     - 117.9 mV (ff corners)
     - extracted

All four configurations ended SIGNOFF PASS in that run, the three drawn blocks with zero DRC errors
and an LVS match, and each planted fault was caught: the level-sensitive read by ``read_typical``
(24 of 32 reads) and by ``logic_failures`` (36 failed checks), the swapped margin taps by
``trip_margin_low`` (1309.5 Ohm, the end of its ramp), the shunt on the reference leg by
``trip_normal`` (1396.8 Ohm at tt) and the wrong ``THI`` strap by LVS of ``fuse_ladder``.

Worst-case parameter sets
~~~~~~~~~~~~~~~~~~~~~~~~~

The sense stage is judged at per-performance worst-case parameter sets (Schwencker et al., Analog
Circuit Sizing using Adaptive Worst-Case Parameter Sets, sections 2 and 3). The search takes
temperature and supply to the ends that the sign of their gradient gives, then places the kit's
mismatch on the beta = 3 ellipsoid, and repeats until the set turns less than 5 degrees. The same
CI run gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss corners
     - ff corners
     - tt
     - Limit
   * - Normal trip, lower set (Ohm)
     - 2116.7
     - 1602.2
     - 1865.9
     - at least 1500
   * - Normal trip, upper set (Ohm)
     - 2379.9
     - 1799.1
     - 2096.2
     - at most 2500
   * - Schmitt hysteresis, lower set (mV)
     - 148.6
     - 117.9
     - 131.2
     - at least 100

Lower trip sets land at -40 C and 1.98 V and upper ones at 125 C and 1.62 V. ``doc/worst_case.rst``
compares them with 30 fixed-seed samples (``make worst-case-table``). The lower set at ff_cold
agrees with the samples' mean - 3 sigma, and the upper set at ss_hot lies 14.0 Ohm beyond mean +
3 sigma, on the pessimistic side, against an allowance of 12.7 Ohm.

Open items
----------

- The stretch window of the normal trip (1.8 to 2.2 kOhm) is missed at the outer corners, for the
  reason given above. It is printed by sign-off and gates nothing.
- The kit ships no sky130_fd_sc_hd library at 1.62 V, 1.98 V or 125 C, so the flow times the
  sequencer at the nearest ones (1.60 V and 1.95 V, both at -40 C). Hold at 1.98 V is not covered.
- The logic testbench's bank resolves within 40 ns, so a ``strobe`` cut to one 50 ns cycle would
  pass it. ``read_pattern`` drives the real core with the sequencer's own two-cycle strobe, and a
  one-cycle strobe was not simulated on the core.
- Noise is an estimate from ``.noise`` at the DC trip.
