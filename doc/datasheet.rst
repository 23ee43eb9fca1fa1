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
  voltage (``VCLAMP`` less a threshold, 0.185 to 0.200 V on the reference leg at the normal trip
  over the five sign-off corners, from the ``model`` bench of the CI run, core extracted) by a
  matched pair of nfet_01v8 source followers.
- A pfet_01v8_lvt mirror, whose diode sits on the reference leg, compares the two currents. A fuse
  above the tap lets the sense node ``OUT`` rise, so a blown fuse reads 1.
- While ``SRST`` holds ``OUT`` low, a switch opens the fuse leg's clamp from ``OUT`` and a second
  device holds the clamp's drain a threshold below ``VDD``, so the clamp keeps the selected fuse at
  its operating point from ``VDD``. The sense node then starts each bit with ``SL`` already settled,
  and the mirror is never disturbed.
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
   (``signoff sim signoff/datasheet/trip.toml read_wave --corner tt``, core extracted, the kit's
   buffers that drive it at transistor level and the sequencer in Icarus).

In that run ``DOUT`` settles 3.06 ns after ``STROBE`` rises on the blown fuse and 0.92 ns after it
on the intact one, which the reset has already held low. The slowest case at the sign-off corners
is 13.41 ns at ss_hot (row ``strobe_to_valid``, in the CI run of the results table), against the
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
sequencer waits 2 us before the first bit. The start-up node carries a 32 um2 gate capacitor (M14),
because the fast edge of ``PD`` coupled it 0.75 V below ``VSS`` through the long gate of its pull-up,
which left 2.5 V across the injector's gate. It costs about 0.3 us of settling at ss_cold (0.399
us before it, 0.698 us with it in the CI run, ``bias_startup`` with the core extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Power-down current, ff_hot, ``DOUT`` holding 1 (``powerdown``)
     - 0.578 uA
     - at most 5 uA
   * - Settling after ``PD`` falls or a 10 ns supply ramp (``bias_startup``)
     - 0.698 us at ss_cold
     - at most 1 us
   * - Settling after a 100 us supply ramp, from its 99% point (``bias_startup``)
     - 0 at every corner (settled by then)
     - at most 1 us
   * - Read current, tt, 500 Ohm fuse, mean over the strobe window (``read_current``)
     - 0.291 mA
     - at most 1.5 mA

The power-down figure is taken after a read whose last bit is blown, so ``DOUT`` holds 1. With
``DOUT`` holding 0 the core draws more. In the first cycle of each bit, while ``SRST`` still holds
``OUT`` low with the fuse selected, the clamp is fed from ``VDD`` and the core draws more than over
the strobe window.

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
   (``signoff sim signoff/datasheet/trip.toml trip`` at 15 corners, core extracted).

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
     - 1942.8 / 1943.8
     - 974.3 / 976.5
     - 3392.6 / 3391.8
     - 0.23%
     - 0.46
   * - ss_cold
     - 2173.0 / 2180.8
     - 1089.2 / 1095.8
     - 3801.7 / 3812.3
     - 0.60%
     - 0.48
   * - ss_hot
     - 2299.9 / 2301.1
     - 1154.8 / 1158.4
     - 4013.9 / 4011.9
     - 0.31%
     - 0.70
   * - ff_cold
     - 1634.0 / 1633.9
     - 819.2 / 820.2
     - 2852.9 / 2851.0
     - 0.12%
     - 0.32
   * - ff_hot
     - 1728.2 / 1719.6
     - 867.8 / 863.9
     - 3010.9 / 2994.5
     - 0.55%
     - 0.47

The mirror ratio and the clamp difference are the largest terms. At ss_cold the mirror's output,
held at the Schmitt threshold, carries 0.9% less than its diode, and the fuse leg's clamp source
sits 0.17 mV above the reference leg's at the normal trip. Both move as the fuse leaves the design point, which the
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
   ``.noise``, core extracted).

A timed read with the sequencer's own timing trips a little above the DC trip, because the sense
node has only the strobe window to rise. At ss_cold the first timed read that returns 1 lies 11.5 Ohm
(0.53%) above the DC trip (``signoff sim signoff/datasheet/model.toml timed_read --corner ss_cold``,
from ``make plots``, core extracted). The model and the rows use the DC
trip, and the difference is far inside every margin.

Layout
------

Every leaf is drawn by one Magic Tcl script in ``mag/``, and ``mag/fuse_read.tcl`` places the leaves
from their GDS and draws each net between them as a hand-placed strap, with no router. Sign-off
simulates ``fuse_read`` from its extracted layout as one cell (capacitance only), and Magic writes
its LEF, which sign-off checks. The sizes are those of the drawn layouts, and the areas are
``CELL.area_um2`` of each block's own configuration in the CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Matching
   * - ``fuse_read``
     - 164.24 x 80.30
     - 13188
     - the assembled core, below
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
   * - ``fuse_bias``
     - 80.00 x 41.00
     - 3280
     - M1 and M2 as five unit fingers in one row (M2 M2 M1 M2 M2) with end dummies, M3 and M4 as
       M3 M4 M4 M3 with dummies, R2 and R3 as twelve equal units interleaved b a b, R1 between
       dummies, both MIM capacitors over the devices on one bottom plate, a guard ring
   * - ``fuse_schmitt``
     - 11.48 x 11.26
     - 129
     - none needed
   * - ``fuse_latch``
     - 9.80 x 8.20
     - 80
     - none needed
   * - ``fuse_buf``
     - 4.60 x 8.20
     - 38
     - none needed
   * - ``fuse_switch``
     - 4.55 x 7.10
     - 32
     - none needed
   * - ``fuse_bit`` (bank)
     - 25.00 x 40.00
     - 1000
     - a tile of the bank, its read switch the cell ``fuse_switch_hv`` itself
   * - ``fuse_switch_hv`` (bank)
     - 9.89 x 12.58
     - 125
     - none needed
   * - ``fuse_vppdet`` (bank)
     - 38.79 x 79.86
     - 3100
     - 21 resistor units in one interleaved row with end dummies, Q1 at the centre of a 3 x 3 npn
       array, the mirror pairs side by side

Each block has zero DRC errors and matches its schematic in LVS in its own sign-off configuration.

Floorplan
~~~~~~~~~

The core is built in bands from its bottom edge up.

- The fourteen input buffers stand along the bottom edge, and every pin of the core lies on that
  edge: the control pins at the buffers' inputs, each ``FUSE`` pin beside the ``SEL`` pin of its
  bit, ``DOUT``, ``VSS`` and ``VDD``.
- Each select and tap switch stands above its own buffer. The ``SL`` and ``RL`` trunks run over the
  switches on metal 5.
- The ladder lies above the switches, its tap ports right above their tap switches.
- The sense stage and the bias sit above the ladder. The sense stage is mirrored, so that ``SL``
  and ``RL`` leave it towards their own switches, and the bias's capacitors lie over its own
  devices, away from the control lines.
- The Schmitt trigger and the latch fill the empty corner under the sense stage's mirror, beside
  ``OUT``. ``OUT`` runs on metal 4 from the sense stage to the Schmitt under a metal 5 plate on
  ``VSS``.
- The outputs of the ``PD``, ``SRST`` and ``STROBE`` buffers rise in a column between the select
  and tap switches, cross the ladder on metal 4 and spread under the sense stage and the bias.

The core takes 0.0132 mm2 of its 0.015 mm2 budget.

.. figure:: fuse_read.png

   ``fuse_read``: buffers and switches along the bottom, the ladder across the middle, the sense
   stage (upper left, with the Schmitt and latch under it) and the bias (upper right).

Straps
~~~~~~

Only capacitance is extracted, so the resistance of the straps is computed from the drawn geometry.
``mag/fuse_read.tcl`` records every strap of ``SL``, ``RL`` and the three taps, and the bench
``wiring`` of ``signoff/fuse_read.toml`` (``sector_fuse/wiring.py``) solves each net as a network of
wires and via arrays, with the kit's sheet and cut resistances. The same bench reads the extracted
capacitance. In the CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit (own row)
   * - ``SL`` from the sense stage to the eight select switches
     - 3.04 to 3.37 Ohm
     -
   * - ``RL`` from the sense stage to the three tap switches
     - 3.31 to 3.51 Ohm
     -
   * - Largest difference between the two legs (``sl_rl_strap_difference``)
     - 0.476 Ohm, 0.024% of the normal trip
     - at most 1 Ohm
   * - Difference between the ``SL`` and ``RL`` shunt straps
     - 2.33 Ohm, in series with 9.7 kOhm
     -
   * - Extracted wiring capacitance of ``SL`` (``sl_capacitance``)
     - 84.4 fF
     - at most 250 fF
   * - Largest extracted coupling from a control net onto ``OUT`` (``out_control_coupling``)
     - 0.329 fF, from the buffered ``PD``
     - at most 0.5 fF

The legs differ only by the trunk length to the switch in use, because both leave the sense stage
through identical stacks and every switch lands on its trunk through the same stack. The shunt
straps are not matched: a shunt carries about a fifth of its leg's current through 9.7 kOhm, so
their difference moves the trip by about 0.005%.

Inside the ladder the straps and contacts are computed by ``tools/ladder_straps.py`` (``python3
tools/ladder_straps.py mag/fuse_ladder.tcl 485``). Every junction is at most 1 Ohm (0.59 to
0.91 Ohm), and they add 0.18% at the normal tap, inside the 0.3% line of the budget.

Rows of the drawn leaves
~~~~~~~~~~~~~~~~~~~~~~~~

Each leaf's own configuration holds one row on the leaf alone, extracted, at every corner. The limits
are the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason for the limit
     - Result in the CI run
   * - ``bias_vtrip`` (``fuse_bias``): fuse voltage at the normal trip that ``VCLAMP`` sets, through a
       clamp of the sense stage's size carrying the leg current of the 1.94 kOhm tap and its shunt
     - 0.15 to 0.25 V
     - High enough to keep the clamps out of weak inversion, low enough to hold the fuse voltage
       under 0.4 V
     - 0.175 (ss_hot) to 0.207 V (ff_cold)
   * - ``switch_ron`` (``fuse_switch``): on-resistance with the gate at ``VDD`` and 220 uA through it
       near 0.2 V
     - at most 60 Ohm
     - Keeps the switch's drop inside the headroom line at margin-low
     - 48.05 Ohm (ss_hot)
   * - ``buf_delay`` (``fuse_buf``): ``A`` to ``Y`` into a switch gate and 20 fF
     - at most 2 ns
     - A small share of the 50 ns select and strobe cycles
     - 0.553 ns (ss_cold)
   * - ``latch_strobe`` (``fuse_latch``): ``EN`` rising to ``DOUT`` with the input settled
     - at most 3 ns
     - A small share of the 40 ns strobe to valid bit
     - 0.770 ns (ss_cold)
   * - ``sense_trip_error`` (``fuse_sense``): trip against a fixed reference, 30 samples a corner
     - -4 to 4%
     - The sense stage's share of the trip budget
     - -2.62 to 2.70%
   * - ``ladder_ratio_error`` (``fuse_ladder``): tap ratios, 30 samples a corner
     - -2.1 to 2.1%
     - 3 x 0.71% of two taps' 0.5% sigma
     - -1.23 to 1.38%
   * - ``schmitt_hysteresis_wc`` (``fuse_schmitt``): hysteresis at its own worst-case set
     - at least 100 mV
     - Rides out ripple on the slow sense node in the strobe window
     - 118.0 mV (ff corners)
   * - ``core_trip_normal`` (``fuse_read``): normal trip of the core alone
     - 1500 to 2500 Ohm
     - The specification's normal trip
     - 1635.5 to 2302.9 Ohm
   * - ``bit_program_current_250`` (``fuse_bit``): program current into a fresh 250 Ohm bench fuse,
       averaged over the first microsecond of the pulse, ``VPP`` at the corner's supply
     - 6 to 20 mA
     - Blows the bench fuse in one 10 us pulse and stays under the 25 mA of the straps
     - 7.08 (ss_hot) to 11.17 mA (ff_cold)
   * - ``switch_hv_ron`` (``fuse_switch_hv``): on-resistance with the gate at ``VDD`` and 220 uA
       through it near 0.2 V
     - at most 100 Ohm
     - Keeps the HV switch's drop inside the headroom line at margin-low
     - 88.73 Ohm (ss_hot)
   * - ``vppdet_trip`` (``fuse_vppdet``): ``VPP`` at which ``VPP_OK`` rises on an 18 mV/us ramp
     - 2.2 to 2.8 V
     - Below the 3.0 V program supply and above the 1.98 V of a ``VPP`` tied to ``VDD``
     - 2.453 (ff_hot) to 2.473 V (ss_cold)

.. figure:: fuse_sense.png

   ``fuse_sense``: the mirror rows above, the clamp pair, reset and power-down devices below.

.. figure:: fuse_ladder.png

   ``fuse_ladder``: the seven ladder units in the centre, the shunt units outward, the straps on
   metal 1 to metal 4.

.. figure:: fuse_bias.png

   ``fuse_bias``: the two MIM capacitors over the beta multiplier, the clamp replica and the
   resistor strings.

.. figure:: fuse_schmitt.png

   ``fuse_schmitt``.

.. figure:: fuse_latch.png

   ``fuse_latch``.

.. figure:: fuse_buf.png

   ``fuse_buf``.

.. figure:: fuse_switch.png

   ``fuse_switch``.

.. figure:: fuse_bit.png

   ``fuse_bit``: the read switch at the top right under the ``SL`` track, the driver in its n-well and
   rings across the ``VPP`` rail, the buffers along the bottom edge.

.. figure:: fuse_switch_hv.png

   ``fuse_switch_hv``.

.. figure:: fuse_vppdet.png

   ``fuse_vppdet``: the logic and HV devices at the bottom, the resistor row in the middle, the npn
   array at the top.

Verification
------------

CI runs ``make test`` on a clean clone: the unit tests, the pending list, and ``signoff run`` on
``signoff/fuse_macro.toml``, on the assembled core's configuration ``signoff/fuse_read.toml``, on
the seven leaves' own configurations, and on the bank's (below) and its three leaves'. The
configurations run one after another, each on every core of the machine, so the simulations never
outnumber the cores and each run's wall-clock time-out is counted on a core of its own. The macro's
rows run the whole core in ngspice at tt, ss_cold, ss_hot, ff_cold and ff_hot (slow corners with
high poly resistance and capacitance at 1.62 V, fast ones with low at 1.98 V), with the core
extracted from its layout as one cell and the sequencer in d_cosim (Icarus) where a bench reads.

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

Five planted faults are applied to copies of the project by the sign-off run, and each must fail a
row or a check. The two circuit faults are slips in the assembly script, because the core is
simulated from its layout:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - A sequencer that starts a read on the level of ``read``
     - ``read_typical`` and ``logic_failures``
   * - The margin-low and margin-high slices of buffer and switch placed in each other's slots, so
       each tap switch lands under the other's ladder tap
     - ``trip_margin_low``
   * - The ladder's ``SL`` shunt strapped onto the ``RL`` line, which moves the model's shunt figures
     - ``trip_normal``
   * - The ladder's ``THI`` port strapped to the wrong unit's head
     - LVS of ``fuse_ladder``
   * - The fuse pins labelled from the wrong end of the select row
     - LVS of ``fuse_read``

Results
-------

Every figure in this table comes from one run of ``.ci/run`` on a clean clone with an empty HOME,
which took 1290 s on 8 cores and 140.6 CPU-minutes of user and system time, with ``signoff run`` on
each configuration in ``signoff/``. The macro's rows
simulate the whole core ``fuse_read`` extracted from its layout as one cell (capacitance only), with
the sequencer in d_cosim (Icarus) where a bench reads and the kit's sky130_fd_sc_hd__buf_2 at
transistor level as the logic's driver. signoff's own table calls that netlist "schematic", because
a configuration of kind models names no layout of its own. Each figure is the worst over the corners
that its row names, and rows marked own are the project's rows beside the specification's.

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
     - 1635.1 (ff_cold) to 2302.9 Ohm (ss_hot), 1945.4 at tt
     - core extracted
   * - ``trip_normal_wc``
     - ``trip_wc``
     - 1500 to 2500 Ohm
     - 1596.5 (ff_cold) to 2356.5 Ohm (ss_hot)
     - core extracted
   * - ``trip_normal_mismatch``
     - ``trip``, 30 fixed-seed samples
     - 1500 to 2500 Ohm
     - 1603.9 (ff_cold) to 2328.6 Ohm (ss_hot)
     - core extracted
   * - ``trip_normal_stretch`` (stretch)
     - ``trip``
     - 1800 to 2200 Ohm
     - missed at ss_cold, ss_hot, ff_cold and ff_hot
     - core extracted
   * - ``trip_margin_low``
     - ``trip``
     - 750 to 1250 Ohm
     - 820.7 (ff_cold) to 1159.0 Ohm (ss_hot)
     - core extracted
   * - ``trip_margin_high``
     - ``trip``
     - 2625 to 4375 Ohm
     - 2853.6 (ff_cold) to 4016.5 Ohm (ss_hot)
     - core extracted
   * - ``strobe_to_valid``
     - ``strobe``
     - at most 40 ns
     - 13.41 ns (ss_hot, margin-high read of 5 kOhm)
     - core extracted
   * - ``fuse_voltage``
     - ``fuse_stress``
     - at most 0.4 V
     - 0.290 V (ff_hot)
     - core extracted
   * - ``read_current``
     - ``read_current``
     - at most 1.5 mA
     - 0.291 mA (tt, mean over the strobe window)
     - core extracted
   * - ``powerdown_current``
     - ``powerdown``
     - at most 5 uA
     - 0.578 uA (ff_hot, ``DOUT`` holding 1)
     - core extracted
   * - ``bias_startup``
     - ``bias_startup``
     - at most 1 us
     - 0.698 us (ss_cold); the 100 us ramp is settled by its 99% point at every corner
     - core extracted
   * - ``model_trip``
     - ``model``
     - at most 10%
     - 0.60% (ss_cold, margin-low), 0.50% on the normal trip
     - model against core extracted
   * - ``logic_failures``, ``logic_reads_checked``, ``logic_reset``
     - ``logic``
     - 0, at least 24, 0
     - 0 failures, 168 bits checked, 0 unknown outputs
     - RTL
   * - ``flow_violations``, ``flow_setup_slack``, ``flow_hold_slack``
     - ``flow``
     - 0, at least 0 ns, at least 0 ns
     - 0 violations, setup 37.06 ns (slow), hold 0.183 ns (fast)
     - stock flow, sky130hd
   * - ``ref_sat_margin`` (own)
     - ``trip``
     - at least 0.05 V
     - 0.224 V (ss_cold)
     - core extracted
   * - ``loop_phase_margin`` (own)
     - ``loop``
     - at least 45 degrees
     - 71.9 degrees (ff_hot)
     - core extracted
   * - ``beta_loop_gain`` (own)
     - ``loop``
     - at most 0.8
     - 0.527 (ff_hot)
     - core extracted
   * - ``core_trip_normal`` (own, ``fuse_read``)
     - ``trip``
     - 1500 to 2500 Ohm
     - 1635.5 (ff_cold) to 2302.9 Ohm (ss_hot)
     - core extracted
   * - ``sl_rl_strap_difference`` (own, ``fuse_read``)
     - ``wiring``
     - at most 1 Ohm
     - 0.476 Ohm
     - drawn geometry
   * - ``sl_capacitance`` (own, ``fuse_read``)
     - ``wiring``
     - at most 250 fF
     - 84.4 fF
     - extracted
   * - ``out_control_coupling`` (own, ``fuse_read``)
     - ``wiring``
     - at most 0.5 fF
     - 0.329 fF
     - extracted
   * - ``sense_trip_error`` (own, ``fuse_sense``)
     - ``sense_trip``, 30 samples a corner
     - -4 to 4%
     - -2.62 (ff_hot) to 2.70% (ss_cold)
     - extracted
   * - ``ladder_ratio_error`` (own, ``fuse_ladder``)
     - ``ladder_dc``, 30 samples a corner
     - -2.1 to 2.1%
     - -1.23 to 1.38% (ff_cold)
     - extracted
   * - ``schmitt_hysteresis_wc`` (own, ``fuse_schmitt``)
     - ``hysteresis_wc``
     - at least 100 mV
     - 118.0 mV (ff corners)
     - extracted
   * - ``bias_vtrip`` (own, ``fuse_bias``)
     - ``bias_vtrip``
     - 0.15 to 0.25 V
     - 0.175 (ss_hot) to 0.207 V (ff_cold)
     - extracted
   * - ``switch_ron`` (own, ``fuse_switch``)
     - ``switch_ron``
     - at most 60 Ohm
     - 48.05 Ohm (ss_hot)
     - extracted
   * - ``buf_delay`` (own, ``fuse_buf``)
     - ``buf_delay``
     - at most 2 ns
     - 0.553 ns (ss_cold)
     - extracted
   * - ``latch_strobe`` (own, ``fuse_latch``)
     - ``latch_strobe``
     - at most 3 ns
     - 0.770 ns (ss_cold)
     - extracted

The macro's, the core's and the ten leaves' configurations ended SIGNOFF PASS in that run, every drawn block and the core with zero
DRC errors and an LVS match, the core's LEF passed sign-off's check, and each planted fault was
caught: the level-sensitive read by ``read_typical`` (24 of 32 reads) and by ``logic_failures`` (36
failed checks), the swapped tap slices by ``trip_margin_low`` (1309.5 Ohm, the end of its ramp), the
shunt on the reference line by ``trip_normal`` (1396.8 Ohm at tt), the wrong ``THI`` strap by LVS of
``fuse_ladder`` and the reversed fuse pins by LVS of ``fuse_read``.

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
     - 2103.9
     - 1596.5
     - 1856.9
     - at least 1500
   * - Normal trip, upper set (Ohm)
     - 2356.5
     - 1784.3
     - 2077.4
     - at most 2500
   * - Schmitt hysteresis, lower set (mV)
     - 148.7
     - 118.0
     - 131.3
     - at least 100

Lower trip sets land at -40 C and 1.98 V and upper ones at 125 C and 1.62 V. ``doc/worst_case.rst``
(``make worst-case-table``) compares them with 30 fixed-seed samples at the four outer corners and
with 300 samples at ss_hot and ff_cold. That table was run before the bias gained its start-up
capacitor M14, the Schmitt its capacitor M7 and the sense stage its precharge of ``SL`` (M9 to M12),
which add mismatch draws and move the trip, and it has not been run again since. In that run, with
300 samples each set agreed with the Monte Carlo: mean + 3 sigma was 2382.7 Ohm at ss_hot against
the upper set's 2379.4 Ohm then, and mean - 3 sigma 1598.4 Ohm at ff_cold against the lower set's
1601.5 Ohm then.


32-bit programmable bank
------------------------

The bank ``fuse_bank32`` reads 32 fuses on the same sense path as ``fuse_read`` and can blow each of
them from a program supply ``VPP`` of 3.0 to 3.6 V. Its sequencer ``fuse_seq32`` is the same RTL as
``fuse_seq`` with ``BITS = 32`` and the program controller. The bank is judged by
``signoff/fuse_bank32.toml``, whose read rows take the names and limits of the specification's rows
and whose program rows are our own. Every leaf is simulated there extracted from its own layout, and
the bank's wiring between its leaves, which is not drawn yet, from the schematic with estimated
loads.

Design
~~~~~~

The other terminal of every fuse stays at ``VSS``, so a fuse is blown by driving its top terminal
from ``VPP``. That terminal then rises to ``VPP``, which no thin-oxide device may see, so every device
on it is a g5v0d10v5 device:

- ``fuse_bit`` holds the read switch (nfet_g5v0d10v5 W 100 L 0.5 from ``FUSE`` to ``SL``, its gate
  from a ``VDD`` buffer of ``SEL``), the program driver (pfet_g5v0d10v5 W 91 L 0.5 from ``VPP`` to
  ``FUSE``) and its gate drive, the buffers of ``SEL`` and ``PGM``, and an idle bleed (nfet_g5v0d10v5
  W 0.42 L 1 from ``FUSE`` to ``VSS``, on while the bit is not selected). The last inverter of the
  ``SEL`` buffer is weak (MS3 W 0.42), so the read switch turns on in about 10 ns and its gate edge
  does not kick an open fuse that the bleed has just released. The gate drive cannot latch:
  a weak HV PMOS holds the driver gate at ``VPP``, and only an HV NMOS whose gate is the buffered
  ``PGM`` pulls it down, through an HV cascode whose gate is ``VDD``. When ``VDD`` falls, both turn
  off and the driver with them, whatever the logic did last.
- ``fuse_switch_hv`` is the read switch of ``fuse_bit`` on its own, for the three ladder taps, so
  each leg again holds one switch of one kind and size.
- ``fuse_vppdet`` is a bandgap comparator. Half of ``VPP`` drives the bases of one npn_05v5 and of
  eight in parallel, the eight with 50 kOhm in their emitters over a common 225 kOhm to ``VSS``. Their
  collector currents are equal only where the bases sit near 1.22 V, so the trip, about twice that,
  rests on Vbe and on ratios of equal poly units, not on an HV threshold or an absolute resistance.
  The two collector currents meet through 1:1 copies on a node that swings from ``VSS`` to ``VPP``
  into an HV level-down and a NOR with ``VPPDET_EN``. A thick-oxide PMOS at the top of the divider
  takes every branch off ``VPP`` while ``VPPDET_EN`` is low, and a 0.3 pF MIM capacitor on the single
  device's diode keeps ``VPP_OK`` low while the detector settles after it is enabled.
- ``spice/fuse_bank32.spice`` (typed out by ``tools/gen_fuse_bank32.py``) places the 32 bits along
  ``SL`` with the signed-off bias, sense stage, ladder, Schmitt, latch and buffers. Until the bank is
  drawn it carries the ``SL`` trunk as 2 Ohm from the centre of the array to each end bit, in 16
  pieces a side, a 1 Ohm ``RL`` strap matched to the trunk's mid-length, and estimated wire
  capacitance beside each piece.

Drawn leaves
~~~~~~~~~~~~

The bank's three leaves are drawn by one Magic Tcl script each, on the procedures of the read path's
leaves, and each has a configuration of its own with one row on the leaf alone (below).

``fuse_bit`` is a 25 x 40 um tile. Copies abut side by side at that pitch, and the second row is the
same cell mirrored about its top edge, so that the two rows' ``SL`` tracks form the trunk between
them. The rails cross the whole cell at fixed heights:

.. list-table::
   :header-rows: 1
   :widths: 20 20 40

   * - Net
     - Layer
     - Height from the bottom edge (um)
   * - ``VSS``
     - metal 1
     - 0 to 0.48
   * - ``VDD``
     - metal 1
     - 7.72 to 8.2
   * - ``VPP``
     - metal 4, 4.2 um
     - 14.2 to 18.4
   * - ``SL``
     - metal 4, 2 um
     - 38 to 40
   * - ``FUSE`` pin
     - metal 3, 3.8 um wide
     - bottom edge, x 18.3 to 22.1
   * - ``SEL``, ``PGM`` pins
     - metal 3
     - bottom edge, x 7.4 and 11.9

A channel 6 um wide at the left edge (x 0 to 6) holds no metal 3, via2 or via3 over the whole height,
so that the assembly can bring the upper row's ``FUSE``, ``SEL`` and ``PGM`` down through the lower
row. The driver (14 fingers) and its weak hold share one n-well on ``VPP`` inside an n+ ring on
``VPP``, 2 um from the thin-oxide n-well, and a p+ ring on ``VSS`` separates them from the read
switch, the bleed and the buffers. Every strap and cut that carries program current is sized for
25 mA by the kit's DC average current density at a junction temperature of 90 C, from its
sky130_fd_sc_hd technology LEF: 2.8 mA/um of metal 1 or 2, 6.8 mA/um of metal 3 or 4, and 0.36, 0.29
and 0.48 mA a cut of mcon, via1 and via2 or via3. A 10 us pulse stays under a DC average. The
``FUSE`` strap is 3.7 um of metal 3 with 126 mcon, 140 via1 and 112 via2 cuts from the drains, and
the ``VPP`` path has 144 mcon, 160 via1, 128 via2 and 80 via3 cuts to the sources, against 70, 87
and 53 needed. The read switch is the cell ``fuse_switch_hv`` itself, placed from its GDS, so the
two legs hold one device of one layout.

``fuse_switch_hv`` (9.89 x 12.58 um) draws the nfet_g5v0d10v5 as ten 10 um fingers from Magic's
generator in a p-tap ring on ``VSS``. Three metal 2 tracks of each of ``A`` and ``B`` cross the
fingers, ``A`` (the six outer columns) leaving on the left edge and ``B`` (the five inner ones) on
the right, and ``G`` is on the top edge. The bit puts ``SL`` on ``B``, the smaller diffusion.

``fuse_vppdet`` (38.8 x 79.9 um) has every pin on its bottom edge, with ``VPP`` on a 4.5 um metal 4
rail. Its 21 resistor units and two end dummies (res_high_po 0.35 x 25.94 um) lie in one row, in the
order X RT5 RD1 RT1 RL5 RP2 RL4 RT2 RD2 RT4 RL3 RT3 RD3 RT6 RL2 RT7 RD5 RP1 RD4 RT8 RL1 RT9 X. The
divider's upper and lower halves (RD, RL) have the same first and second moments about the centre,
so the half-``VPP`` ratio holds under a linear or quadratic gradient. Q1 sits at the centre of a
3 x 3 array of npn_05v5_W1p00L1p00 cells with the eight Q2 round it, at a 14.12 um pitch, since each
collector is a deep n-well of its own and those of different nets stay 6.3 um apart. The HV PMOS
share one n-well on ``VPP`` in an n-tap ring, with the mirror pairs MM1 and MM3, MM2 and MM4 side by
side, and the 12 x 12 um MIM capacitor lies beside the well.

The bank's configuration simulates every drawn leaf extracted. ``fuse_bit`` and ``fuse_switch_hv``
are extracted by Magic with each device's parallel fingers merged into one device
(``mag/extract_merged.tcl``), which keeps every capacitor, each net's junction area and the whole
device's mismatch, since a device a finger took the bank's ``strobe`` bench at tt from 130.7 to
279.2 CPU-s (``signoff sim signoff/fuse_bank32.toml strobe --corner tt``, bits extracted).

Ports
~~~~~

``fuse_bank32`` has the ports of ``fuse_read`` widened to 32 fuses, and these:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VPP``
     - supply
     - 3.0 to 3.6 V while programming, else ``VDD`` or 3.0 to 3.6 V
   * - ``FUSE0`` to ``FUSE31``
     - analog
     - Top terminal of each fuse, whose other terminal is ``VSS``
   * - ``SEL0`` to ``SEL31``, ``PGM0`` to ``PGM31``
     - input
     - One-hot read select, one-hot program select
   * - ``VPPDET_EN``
     - input
     - Enables the ``VPP`` detector
   * - ``VPP_OK``
     - output
     - High while ``VPP`` is above the detector's threshold, low while disabled

``fuse_seq32`` has the ports of ``fuse_seq`` with ``sel`` and ``trim`` 32 bits wide, and these:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``prog``
     - input
     - A rising edge while idle after a completed read requests a program. Synchronised to ``clk``
   * - ``prog_addr[4:0]``, ``prog_key[7:0]``
     - input
     - Bit to program, and the key 0xA5, on the cycle in which the edge is seen
   * - ``prog_busy``
     - output
     - High from an accepted edge to the end of the program
   * - ``prog_done``, ``prog_fail``
     - output
     - Result of the last program, held until the first pulse of the next one
   * - ``prog_refused``
     - output
     - One-cycle pulse for a request that was busy, early, wrongly keyed, or found ``VPP`` low
   * - ``pgm[31:0]``, ``vppdet_en``, ``vpp_ok``
     - internal
     - Between ``fuse_seq32`` and ``fuse_bank32``

Program sequence
~~~~~~~~~~~~~~~~

A keyed request raises ``vppdet_en``, waits 20 cycles and samples the synchronised ``vpp_ok``. With
``VPP`` above the threshold, ``pgm`` of the bit rises for 200 cycles (10 us at 20 MHz) with ``pd``
high and every ``sel`` low. 20 cycles after the pulse a margin-high read of that bit alone verifies
it. A 1 ends the program with ``prog_done``, a 0 repeats the pulse and the verify up to three pulses
in all, then ``prog_fail``. ``pgm`` is gated by ``vpp_ok`` and ``pd`` without a register, so the
driver stops as soon as ``VPP`` drops, and ``rst_n`` low clears it at once. ``trim`` and ``valid``
keep their values. The tester's procedure is in ``doc/margin_read.rst``.

Verification
~~~~~~~~~~~~

The bank's configuration runs at the five sign-off corners unless a row names fewer. The short
benches that rest on one polarity of HV device (``switch_hv_ron``, ``fuse_stress``, ``program``,
``vppdet`` and ``trip``) also run at sf_hot, fs_hot and fs_cold, because the kit's skewed corners
move the HV NMOS threshold by 45 mV and the HV PMOS by 80 mV, against 20 and 40 mV at ss and ff. The
benches are:

- the read benches of the 8-bit macro on the bank: the pattern read of 128 reads with
  ``fuse_seq32`` in d_cosim, one run of 32 reads a mode code, the trips at the farthest bit from the ``SL`` feed, their worst-case
  sets, strobe to valid, fuse voltage, read current, power-down with ``VPP`` at 3.6 V, start-up and
  the read model. The strobe, stress, current and power-down benches drive bits 0 to 7, the far end
  of the trunk, from the 8-bit sequencer with the other selects low. The bank's mismatch is judged
  by its worst-case sets alone, since 30 Monte Carlo samples at three corners would double the
  configuration's time. The ``loop`` bench gives the phase margin of the ``VCLAMP`` regulator into
  the bank's ``SL`` with bit 0 selected.
- ``program`` on two bits, whose ``SEL`` and ``PGM`` come through the kit buffer and route of the
  bank's rigs from the bench's own ``VDD``, with the bench fuse of ``tb/prog_fuse.spice`` (fresh 100 or 250 Ohm, blown
  after 2 us in total above 5 mA, then 10 kOhm): fresh-fuse current, blow in one pulse, peak current,
  the voltage on the unselected fuse, and pulses with ``VPP`` tied to ``VDD``.
- ``prog_supply``: a ``VPP`` ramp with ``VDD`` at 0, a ``VDD`` ramp and fall with ``VPP`` up,
  power-down with ``VPP`` up, and ``VDD`` falling in 1 us in the middle of a pulse.
- ``program_verify``: the bank with ``fuse_seq32`` in d_cosim and a fresh bench fuse, a keyed request
  with ``VPP`` tied to ``VDD`` and then one with ``VPP`` at the corner's program supply.
- ``vppdet`` and ``switch_hv_ron`` on the leaves, ``logic32`` (self-checking testbench of the
  controller around a behavioural bank, and its reset test) and ``flow32`` (the stock flow of
  ``fuse_seq32``).

The thin-oxide excursion is our own measurement, because signoff does not check voltages across
devices. ``sector_fuse.excursion`` runs after the ``program`` and ``prog_supply`` decks, finds every
thin-oxide device in the run's netlist, and takes the largest excursion of any of its terminals
above ``VDD`` or below ``VSS`` over the transients that the deck wrote. A node missing from the
waveforms stops the run. Edge overshoot of plain logic is 50 to 90 mV, and a leak of ``VPP`` would be
volts, so the limit is 0.3 V. The same tool takes the largest voltage between any two terminals of
every thin-oxide device, the oxide stress itself, held to 2.28 V (the highest ``VDD`` with the
excursion's 0.3 V). A node stranded behind a junction after ``VDD`` has collapsed counts as an
excursion but stands across no oxide, which only the stress figure tells.

Two planted faults come with the bank: a cross-coupled level shifter in place of the gate drive of
``fuse_bit``, which keeps the driver on after ``VDD`` is lost and fails
``fuse_current_vdd_lost_in_pulse``, and a controller that no longer samples ``vpp_ok``, which fails
``logic32_failures``.

Results of the bank
~~~~~~~~~~~~~~~~~~~

The bank's rows come from the same CI run as the table above (``signoff/fuse_bank32.toml``, SIGNOFF
OPEN). Every leaf is simulated extracted from its own layout, the bits and the HV switches with their
fingers merged, and the bank's ``SL`` trunk, ``VPP`` feed and wiring between leaves from the schematic
with estimated loads. The read benches select bit 0, the farthest from the ``SL`` feed, and
every read row takes the limit of the specification's row of the same name. The short benches
(``switch_hv_ron``, ``fuse_stress``, ``program``, ``vppdet``, ``trip``) also run at three skewed corners:
sf_hot (sf, 1.62 V, 125 C, res and cap high, ``VPP`` 3.0 V), fs_hot (fs, 1.62 V, 125 C, res and cap low,
3.0 V) and fs_cold (fs, 1.98 V, -40 C, res and cap high, 3.6 V).

.. list-table::
   :header-rows: 1
   :widths: 30 16 22 32

   * - Row
     - Bench
     - Limit
     - Result
   * - ``read_typical``, ``read_corners``
     - ``read_pattern32``, one run a mode code
     - 32 reads a run, 128 a corner
     - 32 in every run, 128 at every corner
   * - ``trip_normal``
     - ``trip``
     - 1500 to 2500 Ohm
     - 1634.3 (ff_cold) to 2329.8 Ohm (sf_hot)
   * - ``trip_normal_wc``
     - ``trip_wc``
     - 1500 to 2500 Ohm
     - 1595.4 to 2357.6 Ohm
   * - ``trip_margin_low``
     - ``trip``
     - 750 to 1250 Ohm
     - 819.7 to 1168.8 Ohm (sf_hot)
   * - ``trip_margin_high``
     - ``trip``
     - 2625 to 4375 Ohm
     - 2853.4 to 4079.4 Ohm
   * - ``ref_sat_margin``
     - ``trip``
     - at least 0.05 V
     - 0.226 V (ss_cold)
   * - ``strobe_to_valid``
     - ``strobe``
     - at most 40 ns
     - 13.61 ns (ss_hot)
   * - ``fuse_voltage``
     - ``fuse_stress``
     - at most 0.4 V
     - 0.320 V (fs_cold)
   * - ``read_current``
     - ``read_current``
     - at most 1.5 mA
     - 0.289 mA (tt, mean over the strobe window)
   * - ``powerdown_current``
     - ``powerdown``
     - at most 5 uA
     - 0.662 uA (ff_hot, ``VPP`` at 3.6 V, ``DOUT`` holding 1)
   * - ``bias_startup``
     - ``bias_startup``
     - at most 1 us
     - 0.698 us (ss_cold)
   * - ``loop_phase_margin``
     - ``loop``
     - at least 45 degrees
     - 71.8 degrees (ff_hot)
   * - ``beta_loop_gain``
     - ``loop``
     - at most 0.8
     - 0.527 (ff_hot)
   * - ``model_trip``
     - ``model``
     - at most 10%
     - 0.57% (ss_cold)
   * - ``switch_hv_ron``
     - ``switch_hv_ron``
     - at most 100 Ohm
     - 95.61 Ohm (fs_hot)
   * - ``vppdet_trip``, at 1.62 V and 1.98 V
     - ``vppdet``
     - 2.2 to 2.8 V
     - 2.447 (ff_hot) to 2.478 V (fs_cold)
   * - ``vppdet_low_at_vdd``, ``vppdet_low_disabled``
     - ``vppdet``
     - 0
     - 0
   * - ``vppdet_disabled_current``
     - ``vppdet``
     - at most 100 nA
     - 25.8 nA (ff_hot)
   * - ``program_current_100``, ``program_current_250``
     - ``program``
     - 6 to 20 mA
     - 7.08 (ss_hot, 250 Ohm) to 17.09 mA (ff_cold, 100 Ohm)
   * - ``program_blow_100``, ``program_blow_250``
     - ``program``
     - blown
     - blown by one 10 us pulse at every corner
   * - ``program_peak_current``
     - ``program``
     - at most 25 mA
     - 17.10 mA (ff_cold)
   * - ``unselected_fuse``
     - ``program``
     - at most 50 mV
     - 0.841 mV (ff_cold)
   * - ``pulse_with_vpp_at_vdd``, ``no_blow_with_vpp_at_vdd``
     - ``program``
     - at most 5 mA, none blown
     - 4.72 mA (fs_cold), none blown
   * - ``thin_oxide_program``
     - ``program``
     - at most 0.3 V
     - 0.089 V (ss_cold)
   * - ``thin_oxide_stress_program``
     - ``program``
     - at most 2.28 V
     - 2.058 V (ff_hot)
   * - ``fuse_current_*``, four sequences and ``VDD`` lost in a pulse
     - ``prog_supply``
     - at most 100 uA
     - at most 0.398 uA
   * - ``thin_oxide_prog_supply``
     - ``prog_supply``
     - at most 0.3 V
     - missed: 0.552 V (ss_cold), 0.532 V (ff_cold), 0.422 V (tt)
   * - ``thin_oxide_stress_prog_supply``
     - ``prog_supply``
     - at most 2.28 V
     - 2.058 V (ff_hot)
   * - ``program_verify_*`` at tt, ss_hot, ff_cold
     - ``program_verify``
     - refused, at most 100 uA, blown, done, at most 3 pulses, at most 25 mA
     - refused, at most 0.00011 uA in any fuse; then blown in one pulse, verified with prog_done, peak 7.08 (ss_hot) to 11.17 mA (ff_cold)
   * - ``thin_oxide_program_verify``
     - ``program_verify``
     - at most 0.3 V
     - 0.214 V (ff_cold)
   * - ``thin_oxide_stress_program_verify``
     - ``program_verify``
     - at most 2.28 V
     - 2.194 V (ff_cold)
   * - ``logic32_failures``, ``logic32_requests``, ``logic32_reset``, ``logic32_pgm_in_reset``
     - ``logic32``
     - 0, at least 9, 0, 0
     - 0, 19, 0, 0 (RTL in Icarus)
   * - ``flow32_violations``, ``flow32_setup_slack``, ``flow32_hold_slack``
     - ``flow32``
     - 0, at least 0 ns, at least 0 ns
     - 0, 27.83 ns, 0.085 ns

Strobe to valid is 13.61 ns at ss_hot, inside the bank's 34 ns budget. With the bits drawn it had
been 42.4 ns, over its limit, until the sense stage was changed to hold ``SL`` at its operating point
through the reset (``doc/failures.rst``). The worst excursion of ``program_verify`` is the latch's
store node, 0.214 V above ``VDD`` at ff_cold in a read, within 0.3 V and over the 0.1 V budget. That of
``program`` is 0.089 V.

The slip planted in ``fuse_bit``'s script, its ``FUSE`` trunk landed on the read switch's ``SL``
tracks, fails LVS of ``fuse_bit``. The two planted faults of the bank were caught in the same run:
the latching gate drive, drawn in the bit's layout as well as its schematic, by
``fuse_current_vdd_lost_in_pulse`` (296.8 to 358.0 uA), and the controller that no longer samples
``vpp_ok`` by ``logic32_failures`` (3 failed checks). The missed row ``thin_oxide_prog_supply`` and the
bank's assembly are in ``signoff/pending`` with their reasons.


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
- The bank is not assembled. Its leaves are drawn and simulated extracted, but the 32 bits are not
  arrayed in two rows with the ``SL`` trunk between them, so the 2 Ohm of the trunk, the ``VPP`` feed
  and the wire capacitance are estimates, and the wiring rows, the bank's area and its LEF wait for
  that layout.
- ``thin_oxide_prog_supply`` is missed, 0.552 V at ss_cold, where ``sel_bar`` of a bit is stranded a
  junction drop above ``VDD`` once it has collapsed in 1 us. The oxide stress of the same runs is at
  most 2.058 V.
- The excursion of ``program_verify`` (0.214 V, the latch's store node in a read) is over its 0.1 V
  budget.
- The crossings and the worst-case table were run before the sense stage's precharge of ``SL`` and
  the bank's drawn leaves, and have not been run again.
- Each run of ``read_pattern32`` starts its read at reset release, so on the bank no read is started
  from the ``read`` pin and the mode never changes between reads. The 8-bit ``read_pattern`` on the
  extracted core and the RTL testbenches cover both.
- The whole-bank ``program_verify`` runs at tt, ss_hot and ff_cold in CI, where the program current
  is lowest and highest, to hold CI to its CPU budget.
