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
