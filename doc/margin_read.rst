Margin-read procedure
=====================

The production tester screens weak fuses by reading the bank three times and comparing the words.
The mode pins select the reference tap, and are sampled when a read starts.

.. list-table::
   :header-rows: 1

   * - ``mode[1:0]``
     - Read
     - Reference tap
   * - 00
     - normal
     - 2 kOhm (1.94 kOhm nominal)
   * - 01
     - margin-low
     - 1 kOhm
   * - 10
     - margin-high
     - 3.5 kOhm
   * - 11
     - normal
     - 2 kOhm

Starting a read
---------------

A read starts at the release of ``rst_n`` and on every rising edge of ``read`` seen while the
sequencer is idle. ``read`` is synchronised to ``clk``, so it must stay high for at least three
clock cycles. A level held high starts no further read, and an edge during a read is ignored.
``valid`` falls within three cycles of the edge and rises when ``trim`` holds the new word, about
73 cycles later (3.65 us at 20 MHz). ``mode`` must be stable from before the edge until ``valid``
has fallen.

Screening
---------

1. Set ``mode`` to 01, raise ``read``, wait for ``valid``, and record the margin-low word. An
   intact fuse must read 0.
2. Lower ``read``. Set ``mode`` to 10, raise ``read``, wait for ``valid``, and record the
   margin-high word. A blown fuse must read 1.
3. Lower ``read``. Set ``mode`` to 00, raise ``read`` and wait for ``valid``. This normal word is
   the one that stays in ``trim``.

A bit whose margin-low or margin-high value differs from its normal value is weak, and the part is
rejected. The procedure must end with the normal read, because ``trim`` keeps the word of the last
completed read.

Programming a fuse of the 32-bit bank
-------------------------------------

The 32-bit bank (``fuse_bank32`` with ``fuse_seq32``) can blow one fuse at a time from ``VPP``. The
sequencer drives the pulse and checks the result with a margin-high read of that bit, so the tester
only requests it and reads the outcome.

1. Complete at least one read, as after reset. A request is accepted only while the sequencer is
   idle after a completed read.
2. Raise ``VPP`` to 3.0 to 3.6 V.
3. Set ``prog_addr`` to the bit and ``prog_key`` to 0xA5, and raise ``prog``. ``prog`` is
   synchronised like ``read``, so it must stay high for at least three cycles, and ``prog_key`` must
   hold 0xA5 on the cycle in which the edge is seen.
4. Wait for ``prog_busy`` to fall. ``prog_done`` high means that the verify read returned 1.
   ``prog_fail`` high means that three pulses did not blow the fuse, or that ``VPP`` fell during a
   pulse. ``prog_refused`` pulses for one cycle instead when the request was busy, came before a
   completed read, had the wrong key or found ``VPP`` below the detector's threshold.
5. Lower ``VPP`` to ``VDD`` or keep it at 3.0 to 3.6 V, and finish with the screening above. Its last,
   normal read loads the new bit into ``trim``, which programming leaves unchanged.

Each pulse holds ``pgm`` of the bit high for 200 cycles (10 us at 20 MHz), with ``pd`` high and every
``sel`` low. The verify read starts 20 cycles after the pulse and uses the 3.5 kOhm tap, so a fuse
that only just passes a normal read is pulsed again. ``rst_n`` low ends a pulse at once.
