Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Findings R1 to R9 came from the first review, S1 and S2 from a second reading of the
plan and the specification. Every finding below was fixed in the plan or in the first cut, and no
limit of the specification was eased. Figures named in this table are from schematic-level runs: the
fuse voltage at trip from the block-level sizing deck of ``fuse_bias`` (not kept), the strap figures
of R6 from the drawn ladder by ``tools/ladder_straps.py``, the others from ``signoff run
signoff/fuse_macro.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - high
     - With a pfet_01v8 mirror (threshold about 1.16 V at ss_cold) the margin-low stack needs
       about 1.74 V at 1.62 V supply. The reference clamp leaves saturation and the margin-low trip
       moves to about 1.37 kOhm, past its 1.25 kOhm limit.
     - Mirror of pfet_01v8_lvt, 240 um2 each in the plan and 540 um2 each as built (doc/failures.rst,
       sense stage trip at a crossing). The bias block's PMOS devices are lvt too.
     - ``trip`` prints ``ref_sat_margin`` in every mode, held at 50 mV or more at every corner by
       the project's row ``ref_sat_margin``. ``trip_margin_low`` at every corner.
   * - R2
     - high
     - A plain source follower lets the fuse voltage rise as a blown fuse's current falls, to
       0.5 to 0.65 V for an open fuse at ff_hot, and an ``Ib * R`` clamp voltage rises with
       temperature.
     - Matched shunts of about 10 kOhm on ``SL`` and ``RL`` keep about 20 uA in each clamp. The
       clamp voltage comes from a Vgs multiplier on a wide replica, which holds the fuse voltage at
       trip between 0.176 and 0.222 V at the five corners.
     - ``fuse_stress`` reads 500 Ohm, 5 kOhm, 20 kOhm and open fuses, row ``fuse_voltage`` at
       every corner.
   * - R3
     - high
     - Releasing ``SRST`` on a blown fuse dumps the clamp's channel charge and a Cgd step onto
       ``VCLAMP``, a kick of 0.1 to 0.3 V that the fuse follows.
     - Two kit MIM capacitors, 5.1 pF in all, on ``VCLAMP``.
     - ``fuse_stress`` reads every fuse straight out of reset. ``bias_startup`` runs with the
       capacitor in place.
   * - R4
     - medium
     - The trip budget added ratios that multiply and left out the poly heads, so the 1.97 kOhm
       centre tripped at 2.50 kOhm at ss_hot.
     - Budget per corner from the kit's unit equation. Normal tap centred at 1.94 kOhm with
       2.85 um units of 485 Ohm. Clamp pair sized at the lowest fuse voltage.
     - ``trip_normal`` at every corner, ``trip_normal_mismatch``, ``trip_normal_wc`` at every
       corner.
   * - R5
     - medium
     - The worst-case search varied only each unit's sheet resistance, while the kit draws body
       and head apart, so it saw half the tap sigma that a Monte Carlo sees.
     - A body and a head variable for each unit, each with the kit's own sigma, so the search sees
       the same tap sigma as the kit's Monte Carlo.
     - ``tests/test_worstcase.py`` (known sensitivities and covariance), and ``trip_wc`` against the
       30-sample Monte Carlo in ``doc/worst_case.rst``.
   * - R6
     - medium
     - Ladder straps and contacts add 1 to 1.7% on the 2 kOhm path, and capacitance-only
       extraction can't see them.
     - Straps computed from the drawn geometry, at most 1 Ohm a junction and held inside a 0.3%
       line. The common-centroid order gives the straps spans of two to four units, so they are
       built from different metals and are not identical. The junctions measure 0.59 Ohm
       (bridges) and 0.71 to 0.91 Ohm (straps).
     - No run can show it. ``tools/ladder_straps.py`` computes 0.18% at the normal tap and at most
       0.035% on the tap ratios from the layout script, and ``tests/test_ladder_straps.py`` holds
       every drawn junction to 1 Ohm.
   * - R7
     - medium
     - A swap of the margin taps passes every row, since the 500 Ohm and 5 kOhm pattern reads the
       same word in every mode.
     - ``read_pattern`` counts a bit only when the tap line asserted at ``fuse_read`` matches the
       mode, and reads mode 11.
     - ``read_pattern`` (rows ``read_typical`` and ``read_corners``), ``trip_margin_low`` and
       ``trip_margin_high``.
   * - R8
     - medium
     - ``dout`` sampled straight into ``trim`` steps the shadow register through mixed words while
       ``valid`` is high.
     - Capture register loaded into ``trim`` in one cycle at the end of a read; ``valid`` is low
       during a read. The margin-read procedure ends with a normal read.
     - ``read_pattern`` checks ``trim`` after each read. The logic testbench fails any change of
       ``trim`` while ``valid`` was high in the cycle before, and any cycle of a read with ``valid``
       high (row ``logic_failures``).
   * - R9
     - medium
     - With ``PD`` high the bias sits at the zero-current state that the start-up branch detects,
       and an ungated injector draws tens of uA at ff_hot.
     - ``PD`` disables the start-up branch and holds its detector node low.
     - ``powerdown`` at ff_hot, ``bias_startup`` from ``PD`` release at every corner.
   * - S1
     - medium
     - A level-sensitive ``read`` held by the tester past the end of a read starts a second read
       in the old mode, and the next mode's pulse is ignored. A 2.7 kOhm weak fuse then passes the
       margin-high screen.
     - A read starts only on a rising edge of the synchronised ``read`` seen while idle.
     - ``read_pattern`` holds ``read`` for 5 us on its margin-low read, longer than a read, so a
       second read would put the wrong tap under the margin-high bits. The logic testbench holds
       ``read`` for 200 cycles past the end of a margin-low read, changes the mode under it, and
       fails any second read (row ``logic_failures``). The planted level-sensitive read fails both.
   * - S2
     - medium
     - A capture taken a bit early shifts ``trim`` by one bit, yet every row that looks at
       ``DOUT`` alone passes.
     - ``read_pattern`` counts a bit only when ``trim`` holds it too once ``valid`` has risen.
       The logic testbench's bank must carry the latch, ``strobe`` and ``srst`` behaviour.
     - ``read_pattern``. The logic testbench's bank latches its sense node only while ``strobe``
       is high, holds it low while ``srst`` or ``pd`` is high, and reads unknown until the bias
       has settled, so a capture a bit early or late, or a sense reset with the latch open, fails
       ``logic_failures``.

Review of the first cut
-----------------------

The landed first cut was reviewed in the same way, from its generators, benches, sign-off
configuration and the waveforms of one normal read at ss_cold and ff_hot. Findings C1 to C4 and their
repairs are below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - C1
     - high
     - The sense stage was sized by hand, and its trip at its own worst-case parameter sets was
       unknown. The 30 fixed-seed mismatch samples cover about 2 sigma, not the beta = 3 ellipsoid.
     - The worst-case parameter-set search of ``sector_fuse`` (``trip_wc`` and ``hysteresis_wc``).
       No resize was needed: the trip at its own worst-case sets leaves 6.5% above and 4.2% below
       the limits (``doc/worst_case.rst``).
     - Row ``trip_normal_wc`` at every corner, the Schmitt's row ``schmitt_hysteresis_wc``, the
       tests in ``tests/test_worstcase.py``, and the comparison with the Monte Carlo in
       ``doc/worst_case.rst``.
   * - C2
     - medium
     - The ``VCLAMP`` regulator and the beta multiplier are feedback loops, and no run showed their
       stability.
     - The ``loop`` bench cuts each loop with a Tian probe in a copy of ``fuse_bias`` inside the
       real core, with the 5 pF and both clamp gates on ``VCLAMP``, in reset and in reads of 500 Ohm
       and 5 kOhm fuses. The beta multiplier's loop is positive feedback whose gain stays below 1,
       so it has no unity crossing and is judged by its peak gain instead.
     - Rows ``loop_phase_margin`` (at least 45 degrees) and ``beta_loop_gain`` (at most 0.8) at
       every corner.
   * - C3
     - low
     - Start-up was shown only for a 10 ns supply ramp and for ``PD`` release. A slow ramp can let a
       start-up detector turn off before the loop leaves the zero state, and timed from the 99% point
       its settling came out negative, which sign-off refuses for a lone maximum.
     - ``bias_startup`` adds a 100 us ramp with the macro out of power-down. Each ramp's time runs
       from the supply's 99% point to the last exit from the 2% band after it, and is zero where the
       bias and ``VCLAMP`` are inside the band by then and stay there.
     - Row ``bias_startup`` at every corner, three figures a corner.
   * - C4
     - low
     - CI took about 12 of its 30 minutes before the worst-case search, the analog configurations
       and the extracted rows were added.
     - Budgets: ``trip_wc`` at most 3 minutes over the five corners, each analog configuration at
       most 2 minutes, extracted rows at most 1.5 times their schematic time. ``trip`` now reads
       each mode in a transient, about 15 s a run at every corner, where its DC sweeps took up to
       2 minutes at ff_cold.
     - The whole of ``.ci/run`` on a clean clone took 545 s on 8 cores with the model, logic and
       flow benches and four planted faults in place. Of that, the macro's rows took 328 s and its
       faults 64 s.

Review of the model, logic and flow
-----------------------------------

The read model, the sequencer testbench and the flow were read in the same way once they ran, with
their first figures. Figures in this table come from the CI run that signed them off (545 s on
8 cores, core with the sense stage, ladder and Schmitt extracted) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - M1
     - high
     - The first model measured the legs at a trial fuse, solved the balance, and measured again at
       each solution until it settled. That converges on the operating point of the transistors, so
       the model agreed within 0.01% by construction and predicted nothing.
     - The legs are measured once, at the design point where the fuse equals its tap. The model
       then misses by up to 1.06%, the movement of the mirror ratio and clamp difference with the
       fuse.
     - Row ``model_trip`` at every corner, and the model's known-answer tests in
       ``tests/test_model.py``.
   * - M2
     - medium
     - The larger clamps tried for the sense stage's crossing miss slowed the margin-high read at
       ss_hot from 21 to 37 ns against the 40 ns row (``signoff sim signoff/fuse_macro.toml strobe
       --corner ss_hot`` on the trial layout, extracted).
     - Only the mirror was enlarged (``doc/failures.rst``). ``strobe_to_valid`` reads 23.04 ns.
     - Row ``strobe_to_valid`` at ss_cold and ss_hot, ``sense_trip_error`` at every corner and at
       the crossings (``make crossings``).
   * - M3
     - low
     - The kit has no sky130_fd_sc_hd library at 1.62 V, 1.98 V or 125 C, so the flow can't time the
       sequencer at the ends of the supply range.
     - None possible with the kit. The flow uses ss at -40 C and 1.60 V (slower there than hot) and
       ff at -40 C and 1.95 V, and the datasheet lists hold at 1.98 V as not covered.
     - ``flow``, rows ``flow_setup_slack`` and ``flow_hold_slack``.
   * - M4
     - low
     - The logic testbench's bank resolves within 40 ns, so a ``strobe`` cut to one 50 ns cycle
       passes it.
     - None. The core's ``strobe_to_valid`` is at most 23.04 ns at the sign-off corners, inside
       one cycle, but a one-cycle strobe was not simulated on the core. Listed in the datasheet.
     - ``read_pattern`` and ``strobe`` on the core with the sequencer's own two-cycle strobe.

Review of the signed-off macro
------------------------------

The signed-off 8-bit macro was read as a design review would, with its layouts, benches, worst-case
table and results. Findings V1 to V3 were repaired by drawing the rest of the macro. Figures in this
table come from the CI run of the datasheet's results table (the whole core extracted) unless the
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - V1
     - medium
     - Only the sense stage, Schmitt and ladder were drawn. The bias with its 5.1 pF of MIM, the
       eleven switches, the latch and the fourteen buffers were simulated from schematics, and every
       net between the blocks from an estimate, so the macro could not be placed and no row had
       seen its real wiring.
     - The four remaining leaves are drawn, each with its own analog configuration and row, and
       ``mag/fuse_read.tcl`` assembles the core from their GDS with hand-placed straps and a LEF.
       The estimated wire loads are gone, and the macro's configuration simulates the whole core
       extracted. Every locked row holds there: normal trip 1639.8 to 2324.3 Ohm, strobe to valid
       24.03 ns, fuse voltage 0.297 V. The core takes 13188 um2, ``SL`` 84.2 fF.
     - Every row of ``signoff/fuse_macro.toml`` on the extracted core; ``signoff/fuse_read.toml``
       (DRC, LVS, LEF, ``core_trip_normal``, the ``wiring`` rows and the reversed fuse pins fault);
       the leaves' own configurations; ``make crossings``.
   * - V2
     - low
     - At ss_hot the upper worst-case trip set lay 14.0 Ohm beyond the 30-sample mean + 3 sigma,
       against an allowance of 12.7 Ohm, and the table gave no cause.
     - 300 fixed-seed samples at ss_hot of that same netlist (``signoff sim
       signoff/fuse_macro.toml trip --corner ss_hot --samples 300`` on the signed-off macro, sense
       stage, ladder and Schmitt extracted) have a mean + 3 sigma of 2381.1 Ohm, with a sigma of
       18.15 Ohm against 14.64 Ohm from their first 30 seeds, and a skewness of -0.16. The worst-case
       set, 2379.9 Ohm, agrees with them, so the 30 seeds' low sigma caused the difference, not the
       search. On the assembled core the 30 samples agree at ss_hot, and the lower set at ff_cold
       lies 14.9 Ohm inside its 30-sample edge against an allowance of 14.7 Ohm. 300 samples
       at ff_cold have a mean - 3 sigma of 1598.4 Ohm, with a sigma of 13.61 Ohm against 16.88 Ohm from
       their first 30 seeds, and lie 3.1 Ohm from the lower set, inside the allowance of 3.7 Ohm, so the 30 seeds'
       spread caused the difference.
     - ``make worst-case-table``, which now adds 300 samples at ss_hot and ff_cold to
       ``doc/worst_case.rst``.
   * - V3
     - low
     - The README's results table left out the specification's read current, power-down current
       and start-up rows, and the loop rows.
     - The README's table gives every row of the specification and every row of the project's
       own, each with its bench, its result in the CI run and its netlist.
     - Reading the README.
   * - V4
     - low
     - Power-down and read-current figures lacked their conditions: ``DOUT`` holding 1 (holding 0
       draws more), and the strobe-window mean (the reset cycle draws more).
     - Both conditions stated wherever either figure appears.
     - Reading the README and datasheet.


Review of the 32-bit bank plan
------------------------------

The plan of the 32-bit programmable bank was read before it was built, with hand calculation and
short decks of the kit's devices, and each finding was fixed in the plan. The bank's rows below are
judged on schematics, in the CI run of the datasheet's results unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - B1
     - high
     - A stress row of 1.98 V between any two terminals could not pass at the fast corners, where
       ``VDD`` is already 1.98 V and edge overshoot adds to it, and it would hide whether ``VPP``
       reaches a thin-oxide device.
     - The figure is the largest excursion of any thin-oxide terminal above ``VDD`` or below ``VSS``,
       at most 0.3 V, measured by ``sector_fuse.excursion`` over every thin-oxide device of the
       netlist. The program bench stays at 0.115 V, and the supply
       sequences reach 0.360 V at ss_cold when ``VDD`` collapses in 1 us in a pulse, the buffer's own
       nodes stranded by a junction drop with no ``VPP`` on them. The whole bank through
       ``program_verify`` first showed 0.741 V on the bias start-up node, now held by M14, and reads
       0.326 V at ff_cold on the Schmitt's stack node. Both rows are open in ``signoff/pending``.
     - ``thin_oxide_program`` and ``thin_oxide_prog_supply`` at every corner, and
       ``tests/test_excursion.py``.
   * - B2
     - high
     - A static ``VDD`` to ``VPP`` level shifter latches, so a ``VDD`` collapse in a pulse leaves the
       driver on with no reset able to reach it.
     - The gate drive of ``fuse_bit`` does not latch: a weak HV PMOS holds the driver gate at ``VPP``
       and only an HV NMOS driven from the ``VDD`` side pulls it down. One us after ``VDD`` is lost in a pulse the fuse carries at most
       0.0012 uA, and the planted latching shifter leaves 296.9 to 358.0 uA.
     - ``fuse_current_vdd_lost_in_pulse`` at every corner, and the planted fault
       ``latching_gate_drive``.
   * - B3
     - medium
     - The first program-current budget and driver range missed, since the lowest current is at
       ss_hot into 250 Ohm and the highest at ff_cold into 100 Ohm.
     - The driver is W 98 L 0.5, sized at those two corners. The fresh-fuse current is 7.25 mA at ss_hot into 250 Ohm and
       17.37 mA at ff_cold into 100 Ohm, and every fresh fuse blows in one pulse.
     - ``program_current_100`` and ``program_current_250`` at every corner.
   * - B4
     - medium
     - The controller never checked ``VPP``, so a request with ``VPP`` tied to ``VDD`` would pulse a
       fuse at 1.6 to 5 mA and leave it partly programmed.
     - ``fuse_vppdet`` enabled only during a request, and a controller that refuses a request while
       ``vpp_ok`` is low and ends a pulse with ``prog_fail`` when it falls. The first detector's
       threshold was 2.423 to 2.488 V at every corner and at 1.62 and 1.98 V (W6 below replaced
       it). With ``VPP`` tied to ``VDD`` the bank refuses the keyed request and no fuse carries
       more than 0.001 uA, and the controller without its ``vpp_ok`` sample fails its testbench.
     - ``vppdet_trip`` and its rows at 1.62 and 1.98 V, ``program_verify``, ``logic32_failures`` and
       the planted fault ``vpp_unchecked``.
   * - B5
     - medium
     - ``SL`` along the array adds tens of ohms in the fuse leg only, which capacitance-only
       extraction cannot see, and moves the far bits' trip by several percent.
     - ``SL`` is fed from the middle of the array, at most 2 Ohm to the farthest bit, with the
       ``RL`` strap matched to its mid-length. The schematic carries that 2 Ohm split along the
       array until the bank is drawn. The normal trip of bit 0, at the end of the trunk, lies 1.7 to
       2.1 Ohm (0.1%) below that of bit 15 next to the feed at the five corners.
     - The trip rows at the farthest bit (bit 0). The geometry calculation waits for the bank's
       layout, which is listed in ``signoff/pending``.

Review of the programmable bank
-------------------------------

The built bank was read as a design review would, with the waveforms of a pulse into fresh fuses at
ss_hot and ff_cold and of ``prog_supply`` at ss_cold, and run outside CI at eight skewed corners.
Each finding was repaired before any of the bank's own leaves is drawn. The figures below come from
the clean-clone CI run of the README unless a row names another run, with the read path's drawn
leaves extracted and the bank's own leaves on schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Repair
     - Test or run that covers it
   * - W1
     - medium
     - ``mid_n`` of ``fuse_schmitt`` fell 0.326 V below ``VSS`` at ff_cold when the sense node was
       reset after the verify read, over the 0.3 V of ``thin_oxide_program_verify``.
     - M7 (nfet_01v8 W 2 L 0.8, gate on ``VDD``, source and drain on ``mid_n``) gives about 19 fF that
       holds at and below ``VSS``. The bank's reset edge is twice as fast as the first scratch deck's,
       so 10 fF was not enough. It sits in the free end of the Schmitt's NMOS row, so neither the cell
       nor its pocket in ``fuse_read`` changed size. ``mid_n`` now falls 0.087 V at ff_cold. (``signoff sim signoff/fuse_bank32.toml program_verify --corner ff_cold``, schematic
       Schmitt). With the read path extracted, the row reads 0.214 V at ff_cold on the latch's store
       node.
     - ``thin_oxide_program_verify``, ``fuse_schmitt`` and ``fuse_read`` SIGNOFF PASS, the 8-bit
       macro's rows.
   * - W2
     - medium
     - ``thin_oxide_prog_supply`` measures charge stranded behind junctions once ``VDD`` has
       collapsed, and no row measured the oxide stress itself.
     - ``sector_fuse.excursion`` also reports the largest voltage between any two terminals of every
       thin-oxide device, with rows of at most 2.28 V. They read at most 2.050 V in
       ``program`` (fs_cold), 2.031 V in ``prog_supply`` (ff_hot) and 2.194 V in ``program_verify``
       (ff_cold). Once ``VDD`` has collapsed, no more than 0.71 V stands across any device. The excursion row of ``prog_supply``
       stays open with this analysis, after its three recorded attempts.
     - ``thin_oxide_stress_program``, ``thin_oxide_stress_prog_supply``,
       ``thin_oxide_stress_program_verify``, and the tool's tests in ``tests/test_excursion.py``.
   * - W3
     - medium
     - The bank had no stability row, although its ``SL`` carries 32 HV drains.
     - The ``loop`` bench runs on the bank with bit 0 selected (``sector_fuse.loop_gain --bank``).
       The phase margin is 71.8 to 78.7 degrees and the
       beta multiplier's loop gain at most 0.527.
     - ``loop_phase_margin`` and ``beta_loop_gain`` of the bank at the five corners.
   * - W4
     - high
     - CI cost 208 CPU-minutes, which a 2-core machine can't finish in time, and drawing the bank
       makes its decks slower.
     - The levers of the failure note "Bank's verification over the CPU budget", each measured
       before and after. A clean clone took 142.0 CPU-minutes and
       1316 s on 8 cores, against 150 CPU-minutes and 25 minutes.
     - ``time make test`` on a clean clone, in the README.
   * - W5
     - low
     - ``program`` and ``prog_supply`` drove ``SEL`` and ``PGM`` from ideal sources.
     - The kit buffer and route of the bank's rigs (``tb/bit_pair_rig.spice``, typed out by the
       bank's generator), supplied from the bench's own ``VDD``. The buffers' nodes now strand as the
       bit's own do when ``VDD`` collapses, which raised ``thin_oxide_prog_supply``. It reads
       0.524 V at ss_cold, and every other row of the two benches holds.
     - The rows of ``program`` and ``prog_supply``, and ``tests/test_bank.py``.
   * - W6
     - medium
     - The detector's threshold was 2.194 V at sf, 1.62 V, 125 C with ``VDD`` at 1.98 V. It
       followed the HV NMOS threshold and the absolute poly resistance, and the skewed corners pair
       them the wrong way.
     - ``fuse_vppdet`` is a bandgap comparator (a Brokaw cell of npn_05v5 devices), whose trip rests
       on Vbe and on ratios of equal poly units. Over the five corners and 16 skewed ones it trips at
       2.439 to 2.479 V (failure note "VPP detector at the skewed corners"). In
       the CI run it trips at 2.443 to 2.474 V at the eight corners of the bank, at both ends of
       ``VDD``.
     - The ``vppdet`` rows at the five corners and the three skewed ones.
   * - W7
     - medium
     - The sign-off corners don't bound a row that rests on one polarity of HV device. The fuse
       voltage reached 0.394 V at fs, 1.98 V, -40 C.
     - Three skewed corners in the bank's configuration for ``switch_hv_ron``, ``fuse_stress``,
       ``program``, ``vppdet`` and ``trip``. The read switch's gate now turns on in about 10 ns
       (MS3 of ``fuse_bit`` W 0.42), so its edge no longer kicks an open fuse. The fuse voltage is at most
       0.303 V (fs_cold) at the eight corners, the HV switch at most 96.55 Ohm (fs_hot), and every
       program and trip row holds there.
     - Those benches' rows at sf_hot, fs_hot and fs_cold.
   * - W8
     - medium
     - The bank's rows simulated the read path from schematics, although it is drawn.
     - The bias, sense stage, ladder, Schmitt, latch and buffers have their layout keys in
       ``signoff/fuse_bank32.toml``. Strobe to valid rose to 37.42 ns at
       ss_hot, within 40 ns and over its 34 ns budget.
     - Every bank row, whose notes list only the bank's own leaves as schematic.

Review of the bank-drawn plan
-----------------------------

The plan for drawing the bank was reviewed before its leaves were drawn, with cases worked by hand and
short decks of the kit's devices. D1 to D5 are carried by the drawn leaves where a leaf can carry
them, and the rest by the assembly, which is not drawn yet (``fuse_bank32_layout`` in
``signoff/pending``). Figures are from the clean-clone CI run of the README unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 35 25

   * - Id
     - Severity
     - Failing case
     - Repair
     - Test or run that covers it
   * - D1
     - high
     - One row of 32 bits beside the core can't meet the area line, and a bit with its HV driver,
       read switch and rings is at least 32 um tall.
     - ``fuse_bit`` is a 25 x 40 um tile whose ``SL`` track runs along its top edge, so that a second
       row mirrored about that edge shares it as the trunk. A channel 6 um wide is kept free of metal 3
       for the upper row's pins. Two bits side by side with their mirror images above gave no Magic
       DRC error (scratch array, not kept). The area row waits for the assembly.
     - ``fuse_bit`` SIGNOFF PASS (1000 um2); the bank's area row comes with the assembly.
   * - D2
     - high
     - Extraction splits each finger of an HV device into an instance of its own, which makes a bank
       deck two to three times slower.
     - ``fuse_bit`` and ``fuse_switch_hv`` are simulated in the bank from Magic's extraction with
       parallel fingers merged (``mag/extract_merged.tcl``), which signoff matches against the
       schematic. The bank's ``strobe`` at tt (``signoff sim signoff/fuse_bank32.toml strobe --corner tt``)
       took 105.4 CPU-s with the bits on schematics, 130.7 with them merged and 279.2 a finger a device. The trip decks find the trip on a fast ramp first.
     - ``time make test`` on a clean clone: 140.6 CPU-minutes and 1290 s on 8 cores.
   * - D3
     - medium
     - No row sees the ``VPP`` wiring, and the kit's current-density figures had not been applied.
     - The bit's ``VPP`` rail is 4.2 um of metal 4, and every strap and cut from it through the driver
       to the ``FUSE`` pin is sized for 25 mA by the kit's DC averages at 90 C (6.8 mA/um on metal 3
       and 4, 0.29 mA a via1 cut), written beside them in ``mag/fuse_bit.tcl``. The driver is now
       W 91, so that a pulse with ``VPP`` tied to ``VDD`` stays under 5 mA with the bit drawn. The resistance from
       the pin to the farthest driver and the ``program`` bench fed through it come with the assembly.
     - ``bit_program_current_250`` of ``fuse_bit`` (7.08 to 11.17 mA), and the assembly's ``VPP`` row.
   * - D4
     - medium
     - An absolute ``SL`` line of 2 Ohm can't be met, and only the difference between the legs moves
       the trip.
     - The read switch of every bit is the cell ``fuse_switch_hv`` itself, the tap switches' cell, so
       the legs hold one device of one layout. The wiring row of the difference comes with the
       assembly.
     - ``switch_hv_ron`` of ``fuse_switch_hv`` (at most 88.73 Ohm, and 95.61 Ohm at fs_hot in the bank's configuration), and the assembly's wiring row.
   * - D5
     - low
     - The 2 pF ``SL`` budget is spent by the devices alone, and strobe to valid grows with ``SL``.
     - Each drawn bit adds about 26.5 fF to ``SL`` (Magic's extraction of the bit), which took strobe
       to valid to 42.4 ns at ss_hot (``signoff sim signoff/fuse_bank32.toml strobe --corner ss_hot``).
       The sense stage now keeps ``SL`` at its operating point through the reset (failure note
       "Strobe to valid over its limit with the bits drawn"), so strobe to valid no longer charges
       ``SL``. The ``SL`` capacitance row comes with the assembly.
     - ``strobe_to_valid`` of the bank (13.61 ns at ss_hot) and of the 8-bit macro (13.41 ns at ss_hot).
