Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Findings R1 to R9 came from the first review, S1 and S2 from a second reading of the
plan and the specification. Every finding below was fixed in the plan or in the first cut, and no
limit of the specification was eased. Figures named here are from schematic-level runs: the fuse
voltage at trip from the block-level sizing deck of ``fuse_bias`` (not kept), the others from
``signoff run signoff/fuse_macro.toml``.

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
     - Mirror of pfet_01v8_lvt, 240 um2 each. The bias block's PMOS devices are lvt too.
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
     - ``trip_normal`` at every corner, ``trip_normal_mismatch``. ``trip_normal_wc`` is on the
       pending list.
   * - R5
     - medium
     - The worst-case search varied only each unit's sheet resistance, while the kit draws body
       and head apart, so it saw half the tap sigma that a Monte Carlo sees.
     - One variable per unit whose sigma combines the body and head draws.
     - The worst-case search is not built yet (pending ``trip_normal_wc``). Its unit test with
       known sensitivities comes with it.
   * - R6
     - medium
     - Ladder straps and contacts add 1 to 1.7% on the 2 kOhm path, and capacitance-only
       extraction can't see them.
     - Identical straps for every unit, 1 Ohm per junction at most, computed from the drawn
       geometry.
     - No run can show it. The calculation comes with the ladder layout (pending
       ``layout_fuse_ladder``).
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
     - ``read_pattern`` checks ``trim`` after each read. The check that ``trim`` never moves while
       ``valid`` is high belongs to the logic testbench (pending).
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
       second read would put the wrong tap under the margin-high bits. A logic testbench check is
       pending (``logic_read_held``).
   * - S2
     - medium
     - A capture taken a bit early shifts ``trim`` by one bit, yet every row that looks at
       ``DOUT`` alone passes.
     - ``read_pattern`` counts a bit only when ``trim`` holds it too once ``valid`` has risen.
       The logic testbench's bank must carry the latch, ``strobe`` and ``srst`` behaviour.
     - ``read_pattern``. The bank rule is pending with the logic testbench
       (``logic_bank_latch``).
