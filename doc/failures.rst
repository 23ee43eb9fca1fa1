Design failures
===============

Each entry is a failure met while the macro was built, with its cause and the fix. Figures are from
schematic-level ngspice runs unless an entry says extracted. Where no run is named, a figure comes
from a block-level sizing deck that was not kept in the repository, and the whole-core figures can be
checked with ``signoff sim signoff/fuse_macro.toml BENCH --corner CORNER``.

Trip sweep stalled at ff_cold, and read low at every corner
-----------------------------------------------------------

At ff_cold every point of the first ``trip`` DC sweep needed dynamic gmin stepping, so one run of
3,450 points took 9 minutes. A coarse sweep in 40 Ohm steps and a fine one in steps of 0.1% then
brought it to about 2 minutes, and the cause was put down to the ff models at -40 C.

The worst-case search later showed the real cause. The sign-off runs load ngspice with
``ngbehavior=hsa``, and in that mode ngspice solves every point of a DC sweep afresh from its
initial junction voltages. Each point is a new operating point, which is slow where gmin stepping
is needed, and a bistable block keeps no state from one point to the next. The Schmitt alone, swept
up and down at ss_hot, flipped at 0.768 V both ways, against 0.948 and 0.752 V in a transient ramp.
So ``DOUT`` flipped near the Schmitt's falling threshold, and the bench read the normal trip 1.3 to
2.3% below the trip on rising resistance (1927.4 against 1959.4 Ohm at tt, schematic). Every row
still held with that offset.

``trip`` now reads each mode in a transient. The sense node is released from reset with the bench
fuse at 0.72 times the tap, and the fuse's resistance rises to 1.35 times the tap in 40 us, so
``DOUT`` rises at the trip on rising resistance, as in a read. The normal trip at tt is 1960.3 Ohm,
against 1959.4 Ohm from the operating points of ``trip_wc``, and 1959.8 Ohm at half the ramp rate
(``signoff sim signoff/fuse_macro.toml trip --corner tt --samples 0``, sense stage, ladder and
Schmitt extracted). A run takes about 15 s at every corner, ff_cold included.

The first transient version measured the trip with a ``when`` that finds nothing if ``DOUT`` never
rises inside the ramp. With the planted swapped-tap fault the margin-low read trips above its ramp,
so the measure failed and the run was voided, which a fault check does not count as a catch. A trip
outside the ramp is now reported at the ramp's end that it lies beyond. Both ends lie outside every
row's limits, so the fault now fails ``trip_margin_low`` at 1309.5 Ohm (faults check of the CI run).

Buffered control nets shorted to their ports
--------------------------------------------

The first ``fuse_read`` named the output of each input buffer after its port in lower case
(``pd`` behind ``PD``). SPICE node names ignore case, so every buffer drove its own input and
``DOUT`` never moved in the ``trip`` sweep. The buffered nets are now ``*_buf`` and ``*_bar``.

Control-language vectors lost between analyses
----------------------------------------------

In ``trip`` the threshold and loop counter were ``let`` vectors of the operating-point plot. Each
``dc`` sweep makes a new current plot, where they no longer exist, so every measure failed. Values
that cross analyses are now shell variables (``set``).

Clamp replica on a source resistor (fuse_bias)
----------------------------------------------

With a replica of the clamp on a source resistor, fed by a mirror of the beta-multiplier current,
the fuse voltage at trip went as ``Ib * R``, which rises as ``1/(mu R)``. The current doubles from
ss_cold to ff_hot and a narrow replica (one or two fingers) turned that into 0.26 to 0.43 V at
ff_hot. A wide replica inside a Vgs multiplier (``VCLAMP = Vgs (1 + R2/R3)``, ratio 0.51) cancels
the rise against the falling threshold, and the spread over the corners came down to 46 mV
(0.176 to 0.222 V).

A replica run at another current density alone gives a Vgs difference that is nearly PTAT with a
negative intercept, so it can't cancel an ``Ib * R`` term. A term that falls with temperature was
needed, which the resistor ratio times Vgs gives.

Long start-up pull-up stopped the slow corner (fuse_bias)
---------------------------------------------------------

A pfet_01v8 of W 0.42 L 20 falls in a model bin with a negative ``pclm`` at ss, and ngspice stopped
the transient with a fatal parameter check. L 15 gives about 1.1 uA at the worst corner and runs.

Mirror drain difference (fuse_sense)
------------------------------------

With the planned mirror of W 120 L 2 at 0.25 V overdrive, the normal trip sat 4.3% low at ff_hot.
The output drain sits near the Schmitt threshold while the diode sits at ``VDD - Vsg``, about
0.44 V apart at ff_hot, and the short device's output resistance turned that into current. W 80 L 3
at the same 240 um2 brought the error to -1.5% to +1.3% over the corners. The overdrive rose to
0.34 to 0.58 V and the margin-low reference clamp margin at ss_cold fell from 0.28 V to 0.14 V,
still above the 50 mV row.

Switch on-resistance (fuse_switch)
----------------------------------

The first switch, W 4 L 0.15, measured 230 Ohm on, because a short nfet_01v8 gives about
1 kOhm um. It was widened to W 30 (31 Ohm at ss_cold). Seven off switches still leak only 0.6 nA
at ff_hot.

SRST pull-down too weak (fuse_sense)
------------------------------------

At W 4 the ``SRST`` device let ``OUT`` sit at 0.10 V in margin-low at ss_hot and ff_hot, where the
mirror current is about 2.8 times the nominal one. W 8 holds it at 42 mV at most.

Schmitt hysteresis spread (fuse_schmitt)
----------------------------------------

With pfet_01v8 in the stack, the PMOS threshold at ss_cold pushed the lower threshold down to
0.55 V and the hysteresis spread from 213 to 467 mV over the corners. pfet_01v8_lvt at L 0.35 in
the stack, a long weak lvt feedback device (L 2) and a weaker NMOS feedback device (L 0.3) give
192 to 280 mV. A 1.5 um NMOS stack loaded the sense node with 6 to 7 fF; 1 um gives 4.6 to 5.6 fF.

Parameter named after an ngspice function
------------------------------------------

A sizing subcircuit of the Schmitt trials had a length parameter ``ln``, which is ngspice's log
function, and the deck died with a cascade of undefined-parameter errors. Parameters now have
whole-word names.

Power-down current of the input buffers
---------------------------------------

The first whole-core ``powerdown`` run drew 13.8 uA at ff_hot against the 5 uA limit. Splitting
the core's supply by block showed 13.4 uA in the fourteen input buffers. A pfet_01v8 of L 0.15
leaks about 0.2 uA per um of width at ff_hot, against 0.004 uA at L 0.35. The buffer PMOS devices,
the mirror-gate pull-up of ``fuse_sense`` and the bias pull-up of ``fuse_bias`` are now L 0.35, and
the core draws 0.37 uA in power-down at ff_hot (``signoff sim signoff/fuse_macro.toml powerdown
--corner ff_hot``, schematic).

Layout rule checks of the drawn blocks
--------------------------------------

The first runs of the three Magic scripts failed DRC in a few repeated ways, each fixed in the script
(``signoff run`` on each block's analog configuration, then ``signoff extract``):

- The first device generator call of the Schmitt drew nothing, because Magic's generators need a box
  to exist, and a missing M1 left li.6 errors. A box is now set right after the cell is loaded.
- Metal 1 ended flush with an mcon at guard-ring ties and stub ends (met1.4 and 791_m1.4, 42 places in
  the ladder), and via1 and licon enclosures were short on the Schmitt (via.5a, met2.5, met1.5). Metal
  now runs past each contact in the direction of its wire.
- The 0.3 um p-tap rail under the clamp rows was too narrow for its contacts (licon.7, li.5). It is
  0.45 um tall with the mcon inset.
- The generators' lone gate contacts of M6 and M7 in the sense stage are below the 0.083 um2 metal 1
  area (met1.6). They are enlarged.

Open OUTB riser in the Schmitt
------------------------------

The riser of ``OUTB`` had no via on its middle metal 2 track, so the feedback gates were a net of
their own and LVS counted 7 nets against 6 (``signoff extract signoff/fuse_schmitt.toml``). The via
was added.

Loop break without the gate load
--------------------------------

A DC-closed, AC-open break at ``CG`` without the replica's gate capacitance on the far side gave a
phase margin of 90 degrees at tt, 14 degrees better than the real loop. That capacitance behind the
divider's 34 kOhm is the loop's second pole. The ``loop`` bench uses a Tian probe at the cut
instead, which keeps the loading on both sides, and gives 75.7 degrees at 7.80 MHz at tt, against
75.1 degrees at 7.92 MHz from the break with the gate load copied onto ``CG`` (scratch decks at tt,
schematic).

A sample of the loop gain that lay exactly on unity was first counted as two crossings. The crossing
test is now strict on both sides, with a test of its own.

Sense stage trip at a crossing (fuse_sense)
-------------------------------------------

At the crossing of slow transistors with low poly resistance at -40 C and 1.62 V (``ss_rclow_cold``),
one of the 30 fixed-seed samples of ``sense_trip_error`` came out at 4.03% against its 4% row, with a
mean of 1.97% (``make crossings``, extracted). The sense stage alone trips 1.73% high at ss_cold and
2.06% low at ff_hot without mismatch, against the 1.2% systematic line of the budget. Its sign follows
the drain-voltage difference between the legs: the mirror diode sits at ``VDD - Vsg`` while ``OUT``
trips at half the supply, and the clamps see the same difference.

Two attempts were run on the schematic (``signoff sim signoff/fuse_sense.toml sense_trip --schematic
--samples 0``, tt, ss_cold and ff_hot), each keeping W/L:

1. Clamps W 80 L 2 nf 16 in place of W 40 L 1: 1.58% at ss_cold and -1.92% at ff_hot.
2. Mirror W 120 L 4.5 nf 12 in place of W 80 L 3: 1.45% and -1.59%.

Neither length removes most of the error, so it does not come from one device's output conductance
alone. Both attempts were judged on the systematic error of one sample, which understates the larger
mirror: 2.25 times the area also cuts the mirror pair's mismatch by a factor of 1.5, and the mirror
pair carries most of the trip's mismatch budget (0.8% of 0.94% sigma).

Two more attempts were run with 30 fixed-seed samples at ss_rclow_cold, ss_cold and ff_hot
(``signoff sim signoff/crossings/fuse_sense.toml sense_trip --schematic --corner
ss_rclow_cold,ss_cold,ff_hot --samples 30``), against -4.07 to 3.79% for the committed sizes on the
schematic:

3. Both changes together: -2.34 to 2.67%. On the drawn block the larger clamps slowed the
   margin-high read at ss_hot, where ``OUT`` and ``SL`` charge the clamp's gate area through a
   current difference of about 10 uA, and ``strobe_to_valid`` rose from 21.07 to 36.77 ns against its
   40 ns row (extracted). At L 2 for the bias block's clamp replica as well it read 41.35 ns. The
   clamps were therefore kept.
4. The mirror of attempt 2 alone (W 120 L 4.5 nf 12, 540 um2 each, the clamps at W 40 L 1):
   -3.19 to 2.98%. This was adopted and drawn. On the extracted block ``sense_trip_error`` spans
   -2.49 to 2.32% at the five sign-off corners and 0.80 to 2.65% at ss_rclow_cold (30 samples each),
   and ``strobe_to_valid`` reads 23.04 ns at ss_hot. The block grew from 1582 to 2895 um2.

Schmitt thresholds for the worst-case search (sector_fuse)
----------------------------------------------------------

The first probe took the Schmitt's rising threshold from one ramp and read it on the input node. The
Schmitt's kickback through the source resistor and coarse time steps quantised the crossing by 10 to
15 mV, and the search turned by 26 degrees from one linearisation to the next without settling. The
probe now reads the ramp source and refines with a second ramp of 30 mV/us around the coarse value.

At ss_cold the coarse falling threshold lagged the true one by 18 mV, because the output edge is
slow there, and fell outside the first fine window of 30 mV on each side
(``build/signoff/worst-case/hysteresis_wc-ss_cold``). The fine window is now 60 mV on each side over
4 us.

Read model that agreed by construction (sector_fuse)
----------------------------------------------------

The first ``model`` bench measured the legs with the fuse at a trial resistance, solved the balance,
and measured again at each solution until the trip moved by less than 10 ppm. It agreed with the
transistors within 0.01% at every corner (``signoff sim`` of the bench at each corner, core
extracted, before the sense stage's mirror was enlarged). With ``OUT`` held at the Schmitt
threshold by a source, the iteration settles exactly where that source carries no current, which is
the transistor trip, so the agreement said nothing about the model. The legs are now measured once,
with the fuse equal to its tap, and the model misses by up to 1.06% (CI run, ss_cold, margin-low),
from the movement of the mirror ratio and clamp difference with the fuse.

Noise analysis in the pipe-mode session (sector_fuse)
-----------------------------------------------------

In the model's ngspice session, ``noise v(FUSE0) ...`` after an operating point stopped ngspice with
"Internal Error: incomplete CKTunsetup()", and gave zero noise in a fresh circuit. The output node
of an interactive ``noise`` command must be given in lower case. ``option sparse`` given after an
analysis has run ends ngspice with the same error, so the bench does not set it. It checks instead
that the noise run prints "Using SPARSE", since KLU gives wrong noise.

Leaf layouts misplaced under micron units (fuse_buf, fuse_latch, fuse_switch)
-----------------------------------------------------------------------------

With ``units microns`` set, ``place_centered`` in ``mag/layout_procs.tcl`` moved every device off by
its own bounding-box offset, because it reads the box in the current units and moves in microns. The
row cells leave Magic's units at their default. The assembly procedures ``read_leaf`` and ``place``
read the leaves' boxes in microns, so ``mag/fuse_read.tcl`` sets ``units microns`` and places no
device of its own.

Row cells at their side edges (fuse_buf, fuse_latch)
----------------------------------------------------

The first buffer and latch ran their n-tap and p-tap strips to the side edges. The n-tap then broke
the n-well enclosure (diff/tap.10) and the contact rules (licon.7, li.5), and the implants grew the
cell's GDS box by 0.125 um on each side, so cells that abut would break implant spacing. The taps
now stop 0.32 um from the side edges, and fuse_buf is 4.6 um wide so that every implant stays
0.19 um inside it.

Hand-painted MIM plates (fuse_bias)
-----------------------------------

The kit's MIM generator limits W and L to 30 um, so the two 35.5 um plates of 2.5 pF are painted,
and extract as cap_mim_m3_1 of 35.5 x 35.5 um. A capm plate must keep 1.34 um from any other metal 3
(capm.11), which two separate bottom plates and a VCLAMP riser beside them did not. Both capacitors
share one bottom plate on VSS, and the top plate drops to VCLAMP through a metal 3 island 1.5 um
left of the plate.

Assembly: joined n-wells, notched pads and the MIM rule again (fuse_read)
-------------------------------------------------------------------------

The first assembly gave 9 n-well spacing errors, 50 metal 3 spacing errors and 8 MIM spacing errors
(``signoff run signoff/fuse_read.toml --only drc,lvs``), and an LVS match.

- The input buffers sit 0.5 um apart, under their switches' pitch. Their n-wells were 0.5 um apart,
  where nwell.2a asks for 1.27 um or a merge, so the script joins them across each gap.
- A 0.3 um metal 3 wire ending on a 0.42 um via pad left a notch on each side, which Magic counts
  as metal 3 spacing. The short signal wires are now as wide as their pads.
- The VCLAMP strap started at the centre of the bias's metal 3 island and, with its end extension,
  came 1.3 um from the MIM plate (capm.11 and capm.2b). It now ends on the island's outer edge.

Command benches on the flat extracted core (sector_fuse)
--------------------------------------------------------

Once ``fuse_read`` was extracted as one cell, ``trip_wc``, ``loop`` and ``model`` stopped. A stand-in
that named every inner net INSTANCE_NET had passed, but the real extraction names only the nets that
netgen matches to the schematic, so the nodes between series poly units (the ladder's chain, the
bias's R2 and R3 strings) come out as ``net_7_94_29_95`` and drawn transistors come out finger by
finger, with source and drain in either order.

- ``trip_wc`` found no leaf for the ladder's units and stopped at its guard on the legs.
- ``loop`` found no beta-multiplier NMOS, because the extracted diode lists ``VSS`` first.
- ``model`` read no noise from the ladder's units and stopped at its check that poly makes noise.

Devices joined through unnamed nets are now placed together, by the inner nets, ports and models of
the leaf that can hold the whole cluster (``place_devices`` in ``sector_fuse/netlist.py``), fingers
of one transistor share one variable, and the loop's devices are found in either orientation. The
search keeps its 100 variables and 76 to 77 simulations a corner. Earlier, the redrawn bias had
already stopped ``loop`` with "0 candidates for the VCLAMP replica", since it took only a single
resistor between the replica gate and ``VCLAMP``, and R2 had become a string of four units.

VPP detector referenced to VDD (fuse_vppdet)
--------------------------------------------

The first detector compared a 0.53 divider of ``VPP`` against the gate of a thick-oxide NMOS biased
from ``VDD`` through a poly resistor. In a sizing deck of the kit's devices its trip moved by about
0.24 V between 1.62 and 1.98 V, and spanned 2.24 to 2.76 V over the five corners, 40 mV inside the
2.2 to 2.8 V window. The reference current now comes from ``VPP`` through four units of the divider's
resistor, so at the trip it is set by about 2.5 V less a Vgs and not by ``VDD``, and the comparator
NMOS (W 3.2 L 4) sits near its zero-temperature point. The trip is 2.42 to 2.49 V at the five corners,
each at 1.62 and 1.98 V (``signoff sim signoff/fuse_bank32.toml vppdet --corner CORNER``,
schematic).

Edge kick on the program buffer (fuse_bit)
------------------------------------------

With the input buffer of ``PGM`` sized as ``fuse_buf`` and a second stage of W 2 over W 1, the
200 ps edge of ``PGM`` kicked ``pgm_bar`` and ``pgm_buf`` 0.129 V past the rails at tt, over the
0.1 V budget, because ``pgm_buf`` drives only one small gate. A first stage at L 1 made it worse
(0.224 V), since its channel couples the input edge in triode. The first stage is now W 0.84 over
W 0.42 at L 0.35, which slows ``pgm_bar``, and the second stage is that of the select buffer. The
program bench gives 0.050 to 0.057 V at tt, ss_hot, ff_cold and ff_hot, and 0.115 V at ss_cold, still
over the budget (``signoff sim signoff/fuse_bank32.toml program --corner CORNER``, schematic).

VPP ramp coupled into pgm_buf with VDD at 0 (fuse_bit)
------------------------------------------------------

With ``VDD`` at 0 the program buffer cannot hold ``pgm_buf``, and a 1 us ``VPP`` ramp, which the weak
hold device passes on to the driver gate, lifted it 0.42 V through the pull-down's gate-drain
overlap (tt). A thick-oxide cascode with its gate on ``VDD`` now sits between the driver gate and the
pull-down. With ``VDD`` at 0 it is off, so the pull-down's drain stays still, and it also opens the
pull-down path when ``VDD`` falls.

Bench fuse stalled half blown (tb)
----------------------------------

The first bench fuse integrated time only while its current was above 5 mA. As its resistance rose
through the 20 ns step the current fell below 5 mA and the integrator stopped, so a blown fuse stayed
at about 580 Ohm, and a fuse started blown read as fresh. Once the state passes 2 us it now keeps
rising until the step is complete, and the blown start sets the step's lower bound.

Stranded buffer nodes when VDD collapses in a pulse (fuse_bit, open)
--------------------------------------------------------------------

When ``VDD`` falls to 0 in 1 us during a pulse, ``pgm_buf`` follows it only while the buffer's PMOS
conducts, and is left about 0.31 V above ``VDD``, while ``pgm_bar`` is dragged up to 0.36 V below
``VSS`` through the gate capacitance of that PMOS. The driver is off by then (fuse current under
2 nA), and no ``VPP`` reaches these nodes, but ``thin_oxide_prog_supply`` reads 0.360 V at ss_cold
and 0.321 V at ff_cold against its 0.3 V limit (0.275 V at tt, 0.213 V at ss_hot, 0.177 V at ff_hot,
``signoff sim signoff/fuse_bank32.toml prog_supply --corner CORNER``, schematic). A second stage of
W 2 over W 1 left 0.364 V at ff_cold. This row is not met yet.

We recorded three attempts at ss_cold, each on the generated netlist of ``fuse_bit`` in a scratch
run of the same bench, and kept none:

- The smaller second stage above (0.364 V at ff_cold).
- 20 fF and 60 fF from ``pgm_bar`` to ``VSS``, to dilute the coupling. ``pgm_bar`` then lags ``VDD``
  when it falls with ``PGM`` low and is stranded above it, 0.541 V and 0.645 V.
- A second stage of W 3 L 0.15 over W 1 with a W 2 L 0.15 first-stage NMOS, which cuts the PMOS gate
  area to a fifth. 0.408 V, again ``pgm_bar`` above ``VDD``.

The measurement is computed by ``sector_fuse.excursion``, which lists 16 thin-oxide devices in the
two bits. In every attempt the worst node is one of the buffer's own nodes, stranded by about a
junction drop at -40 C when ``VDD`` collapses in 1 us, not a leak of ``VPP``. The row stays open in
``signoff/pending`` with its best figure, 0.360 V.

Program states not found in Icarus (fuse_seq)
---------------------------------------------

The program controller sits in a generate block that exists only for ``BITS = 32``. With its state
type declared inside that block, Icarus 13 stopped with "Unable to bind wire/reg/memory `Off'" and
then a segmentation fault, while slang read it. The type is now declared at module level beside the
read states, and the generate block only uses it. The block's first name, ``program``, is a
SystemVerilog keyword and gave a plain syntax error.

Every cycle check failed on known outputs (fuse_seq32_tb)
---------------------------------------------------------

The first run of ``tb/fuse_seq32_tb.sv`` reported 6,600 failures, all from the cycle check that the
program outputs are known. Icarus returns 1 from ``$isunknown`` on a concatenation even when every
bit in it is 0 or 1. The testbench now collects the five outputs in a wire and passes that.

Hold repair at its buffer limit (flow of fuse_seq32)
----------------------------------------------------

The 32-bit sequencer has about 250 registers, against 46 in the 8-bit one. With the 8-bit
configuration's hold margin of 0.2 ns, repair after clock tree synthesis found 250 endpoints short of
the margin, inserted 319 hold buffers with a worst hold slack of 0.126 ns, and stopped with
RSZ-0060 (maximum buffer count), so the flow gave no figures. ``flow/config32.mk`` sets a margin of
0.1 ns. Repair then inserted 271 hold buffers, and the final hold slack is 0.085 ns at the fast corner
(``signoff sim signoff/fuse_bank32.toml flow32``).

Pins against the power grid (flow of fuse_seq32)
------------------------------------------------

At the 8-bit configuration's utilization of 30% the die was 193 um wide. Detailed routing kept 11
metal 3 spacing errors through its later iterations, each between a pin on the right edge (``sel``,
``pgm`` and ``prog_addr`` bits) and a VDD shape 1 um inside the edge. At 25% the die is 211 um wide
and routing ends with no violation.
Open fuse lifted by the program driver's leakage (fuse_bank32, open)
--------------------------------------------------------------------

On the bank, ``fuse_stress`` at ff_hot with ``VPP`` at 3.6 V gave a peak of 0.867 V on an open fuse
read straight out of reset, against the 0.4 V limit, and an open fuse that is never selected sat at
0.683 V (``signoff sim signoff/fuse_bank32.toml fuse_stress --corner ff_hot``, schematic). The top
terminal of an open fuse has two paths left, the off program driver (W 98 L 0.5 from ``VPP``, its gate
held at ``VPP``) and the off read switch to ``SL``. At 125 C the driver's leakage wins and the node
floats up. When the bit is then selected, the gate-drain overlap of the W 100 read switch kicks it a
further 0.2 V before the channel forms. The 8-bit core has no path from ``VPP`` and a W 30 L 0.15
switch, and peaks at 0.302 V.

A weak thick-oxide NMOS (W 1 L 4) from ``FUSE`` to ``VSS``, on while the bit is idle, holds an idle
fuse near ``VSS``. Added with its gate on ``sel_bar`` to the generated netlist of ``fuse_bit`` in a
scratch run of the same bench at ff_hot, it gave a peak of 0.299 V and left 1.3 mV on the idle open
fuse. It is now device MB of ``fuse_bit``, gated by ``sel_bar``. At W 1 L 4 its gate loaded ``sel_bar`` so
much that the node was stranded 0.442 V above a collapsing ``VDD`` in ``prog_supply`` at ss_cold, so
it is W 0.42 L 1. The bench then gives a peak of 0.342 V and 1.6 mV on the idle open fuse at ff_hot
(``signoff sim signoff/fuse_bank32.toml fuse_stress --corner ff_hot``, schematic), and
``thin_oxide_prog_supply`` is back at 0.360 V. Its gate stays high in a pulse, since ``SEL`` is low
then, and it draws about 10 uA beside the 6 to 20 mA of the pulse.

Bias start-up node kicked below VSS by the PD edge (fuse_bias)
--------------------------------------------------------------

``program_verify`` is the first bench that runs ``sector_fuse.excursion`` on the whole bank, 761
thin-oxide devices with the kit buffers of the rig. It gives 0.705 V below ``VSS`` at tt, 0.612 V at
ss_hot and 0.741 V at ff_cold against the 0.3 V limit of ``thin_oxide_program_verify``
(``signoff sim signoff/fuse_bank32.toml program_verify --corner CORNER``, schematic). The worst node is net ``x`` of ``fuse_bias``, at every
release of ``PD``, after reset and again at the verify read, and it recovers in about 4 ns.

While ``PD`` is high, M10 holds ``x`` at ``VSS``. When ``PD`` falls, M10 turns off and M8 is still off,
because ``NB`` is at ``VSS``, so ``x`` floats. The falling gate of M7 (pfet_01v8, W 0.42 L 15) couples
into it through its large gate area, and ``x`` falls until a drain junction clamps it. The gate of M9
then sits about 2.5 V below its drain ``PB``, which is beyond the rating of a thin-oxide device for
those few nanoseconds. The two-bit benches ``program`` and ``prog_supply`` hold no bias, so they never
saw it. The same ``fuse_bias`` serves the 8-bit macro, whose read benches have no excursion figure.

We reproduced it on ``fuse_bias`` with one ``fuse_buf`` in a scratch deck at tt (``x`` at -0.745 V)
and took the couplings apart. The channel of M7 is 15 um long, so it cannot fill from its source
within the 60 ps edge of the buffered ``PD``, and for that moment its whole gate area couples into
``x``. With the gate of M7 held still, ``x`` moved only 0.09 V. Slowing the gate of M10 alone gave
-0.12 V, a half-size dummy of M10 on ``PDB`` -0.73 V, a narrower M10 -0.79 V, and a shorter M7 (L 4)
-0.59 V. Gate capacitance on ``x`` works but slows start-up, because M7's 1 uA must charge it:

- 50 um2 (nfet W 5 L 10): -0.11 V, and ``bias_startup`` of the macro at ss_cold rose from 0.399 to
  0.842 us against its 1 us limit.
- 32 um2 (nfet W 4 L 8), kept as M14: -0.17 V at tt, -0.13 V at ss and -0.18 V at ff in the scratch
  deck, and 0.703 us for ``bias_startup`` at ss_cold (``signoff sim signoff/fuse_macro.toml
  bias_startup --corner ss_cold``, core extracted).

M14 is drawn in the free end of the NMOS row of ``mag/fuse_bias.tcl``, and ``fuse_bias`` and
``fuse_read`` pass DRC and LVS with it. The worst node of ``program_verify`` at tt is now ``mid_n`` of
``fuse_schmitt``, 0.284 V below ``VSS`` during the verify read (``signoff sim signoff/fuse_bank32.toml
program_verify --corner tt``, schematic), 0.237 V at ss_hot and 0.326 V at ff_cold. When ``SRST``
resets the sense node after a blown bit, the Schmitt's input falls fast while the stack node between
M4 and M5 floats, and their gates pull it down. ``thin_oxide_program_verify`` stays open for it. A
capacitor on ``mid_n`` is the fix. In a scratch deck of ``fuse_schmitt`` alone at ff_cold, with its
input falling in 0.1 ns, ``mid_n`` fell to -0.295 V; 10 fF on it gave -0.100 V and 30 fF -0.055 V, and
the 10 fF delayed the output's fall by only 0.02 ns. The capacitor is drawn as the next entry tells.

Schmitt's stack node pulled below VSS by the sense node's reset (fuse_schmitt)
------------------------------------------------------------------------------

With ``x`` of ``fuse_bias`` held, ``mid_n`` of ``fuse_schmitt`` was the worst node of
``program_verify``: 0.326 V below ``VSS`` at ff_cold and 0.284 V at tt (``signoff sim
signoff/fuse_bank32.toml program_verify --corner CORNER``, schematic), against 0.3 V. When ``SRST``
resets the sense node after the verify read of a blown bit, the Schmitt's input falls from 1.87 to
0.3 V in about 0.05 ns at ff_cold. M4 and M5 turn off together while M6 is still off, since ``OUTB``
has not risen yet, so ``mid_n`` floats, and the falling gates of M4 and M5 pull it down until M5's
drain junction catches it.

The capacitor has to hold at and below ``VSS``, which decides its polarity. In a scratch deck of the
Schmitt alone at ff_cold (input falling from ``VDD`` in 0.1 ns, 5 fF on ``OUTB``; -0.266 V without a
capacitor where the earlier deck gave -0.295 V), an ideal 10 fF gave -0.086 V. An nfet_01v8 of W 1
L 1 with its gate on ``mid_n`` and its source and drain on ``VSS`` gave only -0.154 V, because near and
below 0 V its channel is depleted. The same device with its gate on ``VDD`` and its source and drain
on ``mid_n`` gave -0.079 V: its channel stays inverted while ``mid_n`` is below ``VDD`` less a
threshold, and its junctions add to it. A pfet with its gate on ``mid_n`` gave -0.095 V, but needs an
n-well in the NMOS row and stays inverted when ``mid_n`` sits high, where it would load the feedback.
M7 is the nfet with its gate on ``VDD``, W 2 L 0.8: an AC deck gives 19 fF at ``VSS``, 20 fF at 0.3 V
below and 5 to 12 fF at 1.2 V, near the node's high level. Alone at ff_cold it holds ``mid_n`` to
-0.061 V (-0.070 V at tt, -0.073 V at ss_hot). W 2 L 0.5 (13 fF) gave -0.076 V alone but 0.109 V
below ``VSS`` in the bank at ff_cold, over the 0.1 V budget: the bank's edge is twice as fast as the
scratch deck's, and the node falls about 1.4 times as far there. So M7 was lengthened. Its oxide sees
``VDD`` and the node's dip, 2.07 V at ff_cold.

M7 is drawn in the free end of the NMOS row of ``mag/fuse_schmitt.tcl``, under M3, between M6 and the
``VDD`` riser. Its gate contact runs on metal 1 to the riser, and its source and drain drop to the
``mid_n`` track, which now runs on to them. The cell keeps its bounding box (11.48 x 11.26 um, 129 um2),
so ``fuse_read`` places it in the same pocket with no change to its floorplan, pins, the ``OUT``
shield or its straps. Both pass DRC, LVS and the LEF check (``signoff run
signoff/fuse_schmitt.toml``, ``signoff run signoff/fuse_read.toml``, SIGNOFF PASS). The Schmitt's
worst-case hysteresis is 117.995 mV at the ff corners and 148.73 mV at the ss corners (117.903 and
148.63 mV before). ``fuse_read`` keeps its trip (1639.8 to 2324.8 Ohm), 0.476 Ohm between the legs,
84.17 fF on ``SL``, 0.266 fF from ``srst_buf`` onto ``OUT`` and 13188 um2. Magic's netlist puts all
1.86 um2 of ``mid_n``'s diffusion on M7's source besides the areas on the other devices, so the
extracted node carries about 1.3 um2 more junction than is drawn; the bank simulates the schematic.

On the 8-bit macro with the core extracted, ``strobe_to_valid`` is 24.25 ns at ss_hot (24.03 ns
before). ``trip_normal`` at tt is 1957.8 Ohm, as before, and ``fuse_voltage`` 0.297 V at ff_hot
(``signoff sim signoff/fuse_macro.toml strobe --corner ss_hot``, ``trip --corner tt``,
``fuse_stress --corner ff_hot``). The 30 mismatch samples of ``trip`` move a little (1930.9 to
1989.0 Ohm at tt, 1930.1 to 1984.1 before), with one more device in the sampled netlist. In
``program_verify``, ``mid_n`` now falls 0.087 V below ``VSS`` at ff_cold, 0.074 V at tt and 0.062 V at
ss_hot, and ``thin_oxide_program_verify`` is met, 0.2665 V at ff_cold, 0.2251 V at tt and
0.174 V at ss_hot (``signoff sim signoff/fuse_bank32.toml program_verify --corner CORNER``,
schematic). Every other ``program_verify`` row still holds.

The row is still over its 0.1 V budget. Its worst node is now ``nr`` of ``fuse_bias``, at all three
corners, at the first rising edge of ``PD``, 27 ns into the bench, as large as before the capacitor
(0.2664 V at ff_cold and 0.2252 V at tt in runs of the previous commit). M12 pulls ``NB`` from 0.72 V
to ``VSS`` in about 0.1 ns, and the gate of M2 (W 20 L 1, four fingers) kicks its source ``NR`` down,
which only R1 (6.8 kOhm) holds to ``VSS``. It is back within 1 mV of ``VSS`` 0.6 ns later. That is
open.

Bank's configuration over its share of CI (fuse_bank32)
-------------------------------------------------------

The first clean-clone run with the bank took 1811 s, over the 30 minutes of CI, and the bank's
configuration 1099 s of it. ``read_pattern32`` takes 8 to 9 minutes a corner and ``program_verify``
6 to 8 minutes under full load, and signoff starts a configuration's benches in the order of its
file, so the five ``program_verify`` runs started only after 650 s. ``program_verify`` now runs at
tt, ss_hot and ff_cold, where the program current is lowest and highest, and the two benches stand
first in ``signoff/fuse_bank32.toml``. The next run took 1568 s, the bank 968 s, and the last one
1414 s, the bank 843 s, which is still over its 10-minute share.

VPP detector at the skewed corners (fuse_vppdet)
------------------------------------------------

The detector of the entry above compared 5/9 of ``VPP`` with the gate of an HV NMOS whose reference
current came from ``VPP`` through 100 kOhm. Its trip followed that NMOS's threshold and, through the
reference current, the absolute poly resistance, and since the reference current rose with ``VPP`` as
well, a shift of that threshold reached the trip about 2.4 times over, by a first-order estimate. At
the sign-off corners the two cancel, because slow transistors come with high resistance. The skewed
corners pair them the other way: in this kit sf lowers the HV NMOS threshold by about 50 mV against
tt, and fs raises it by as much.

We ran ``vppdet`` on the bank's configuration with 16 skewed corners added, sf and fs at -40 and
125 C, at 1.62 and 1.98 V, each with res and cap high and with both low (``vpp`` 3.0 V at 1.62 V,
3.6 V at 1.98 V). The trip spanned 2.194 V (sf, 125 C, res high, ``VDD`` at 1.98 V) to 2.772 V (fs,
125 C, res low, ``VDD`` at 1.62 V), against the 2.2 to 2.8 V window, while the five sign-off corners
gave 2.42 to 2.49 V (``signoff sim CONFIG vppdet --corner CORNER``, CONFIG that configuration or
``signoff/fuse_bank32.toml`` for the five, schematic). The spread alone was
0.58 V of the 0.6 V window, so moving the centre could not help.

The detector is now a bandgap comparator (a Brokaw cell). Half of ``VPP`` drives the bases of one NPN
(npn_05v5) and of eight in parallel, the eight with 50 kOhm in their emitter, both over a common
225 kOhm to ``VSS``. Their collector currents are equal only where the bases sit at Vbe plus a PTAT
term that cancels its slope, about 1.22 V, so the trip is set by Vbe and by ratios of equal poly
units. Each collector has a diode load, the two currents meet on ``compare`` through 1:1 copies, and
``compare`` swings from ``VSS`` to ``VPP`` into the old level-down and NOR. A thick-oxide PMOS at the
top of the divider, held off by a weak pull-up while ``EN`` is low, takes every branch off ``VPP``, so
the bases then sit at ``VSS`` and no collector junction is forward biased.

The first version pulsed ``VPP_OK`` high for 0.3 us after ``EN`` rose with ``VPP`` at ``VDD``, because
the diode of the eight collectors settles last, and for that time the copy of Q1 outweighed the copy
of Q2. A 0.3 pF MIM capacitor from the diode of Q1 to ``VPP`` now slows that side past the other. In a
scratch deck of the detector alone with the kit's models (not kept), ``VPP_OK`` stayed low with
``VPP`` at 1.62 and 1.98 V and rose within 0.21 us of ``EN`` with ``VPP`` at 3.0 and 3.6 V, at tt, ss,
ff, sf and fs with res high and low, at -40 and 125 C. The controller samples it after 1 us.

``vppdet`` now gives 2.439 to 2.479 V over the five sign-off corners and the 16 skewed ones, at both
ends of ``VDD``, never high with ``VPP`` at ``VDD`` and never while disabled, and at most 22.1 nA with
``EN`` low (fs, 125 C, res high) (``signoff sim signoff/fuse_bank32.toml vppdet --corner CORNER`` and
the same with the skewed corners added, schematic).

Select edge kick on an open fuse (fuse_bit)
-------------------------------------------

The bank's ``fuse_voltage`` reached 0.394 V at fs, 1.98 V, -40 C with res and cap high and ``vpp`` at
3.6 V, on the open fuse of bit 3, against 0.309 V for the 8-bit macro at that corner. The waveforms of
that run showed that the peak is not on ``SL``. When ``SEL3`` rose, at the same edge as ``SRST``, the
open ``FUSE3`` rose from 0 to 0.39 V in 0.3 ns while ``SL`` sat at 0.17 V, and fell to ``SL`` within
1 ns. The same kick took a 5 kOhm fuse to 0.336 V and a 20 kOhm one to 0.383 V. The bleed's gate is
``sel_bar``, so the bleed is already off when the read switch's gate starts to rise, and the gate
overlap and forming channel of the W 100 switch couple the 2 V edge onto the floating fuse before the
channel can drain it into ``SL``.

In a copy of that run, 150 fF on ``FUSE`` and a narrow MS3 each brought the peak down to 0.30 V, the
steady level of an open fuse. MS3 is now W 0.42 (it was W 6, nf 2), which costs no area and turns the
switch on in about 10 ns at that corner, inside the cycle before ``SRST`` falls. The fuse voltage is
0.261 to 0.301 V at the five sign-off corners and at sf 1.62 V 125 C, fs 1.62 V 125 C and fs 1.98 V
-40 C (``signoff sim CONFIG fuse_stress --corner CORNER``, as above, schematic), and
``strobe_to_valid`` is 24.86 ns at ss_cold and 29.80 ns at ss_hot.

Program lines through the kit buffer stranded further (prog_supply, open)
--------------------------------------------------------------------------

``program`` and ``prog_supply`` now drive ``SEL`` and ``PGM`` of their two bits through the kit
buffer and route of the bank's rigs, supplied from the bench's ``VDD``. In ``prog_supply`` these
buffers collapse with ``VDD``, and their nodes are stranded as the bit's own buffer nodes are.
``thin_oxide_prog_supply`` went from 0.275 to 0.328 V at tt, from 0.360 to 0.441 V at ss_cold and from
0.321 to 0.444 V at ff_cold (0.244 V at ss_hot, 0.164 V at ff_hot), so it now misses at tt too
(``signoff sim signoff/fuse_bank32.toml prog_supply --corner CORNER``, schematic). The worst nodes are
``pgm_buf`` of a bit and the buffer's output ``PGM0``, both left above ``VDD`` once it reaches 0 in the
middle of the pulse (41.5 us). When ``VDD`` falls with ``PGM`` low (31 us), the buffer's inner node is
left 0.311 V above it at ss_cold.

The stress figure tells these nodes apart from a leak of ``VPP``. From 41.5 us on, no more than
0.71 V stands between two terminals of any thin-oxide device (ss_cold, 0.58 V at tt), and the largest
stress of the bench, 1.66 to 2.03 V, comes from the pulse edge with ``VDD`` up
(``thin_oxide_stress_prog_supply`` in the same runs). The excursion row stays open.

The buffered edge also moved ``thin_oxide_program`` at ss_cold from 0.115 to 0.201 V, which is
``pgm_buf`` of bit 1 kicked below ``VSS`` as ``PGM1`` rises (``signoff sim
signoff/fuse_bank32.toml program --corner ss_cold``, schematic). That run's deck, rerun in ngspice
with a 20 ps maximum step, gave 0.191 V, so the kick is not a time-step artifact. The row is met but
the 0.1 V budget is not.

Schmitt stack node over the stress limit (fuse_schmitt)
-------------------------------------------------------

``thin_oxide_stress_program_verify`` gave 2.306 V at ff_cold against its 2.28 V limit (``signoff sim
signoff/fuse_bank32.toml program_verify --corner ff_cold``, schematic). It was the event that the
excursion row also missed: ``mid_n`` of ``fuse_schmitt`` fell 0.326 V below ``VSS`` when the sense
node was reset after the verify read (25.63 us), while M6 held its drain at ``VDD``, 1.98 V. M7 on
``mid_n``, the entry before, closes both rows. With the read path's leaves extracted, the worst
stress of ``program_verify`` is now 2.194 V at ff_cold, on the latch's store node, as the datasheet's
results give.

Time reversal of the co-simulated sequencer at a longer step (read_pattern32, program_verify)
---------------------------------------------------------------------------------------------

A 10 ns maximum step in ``read_pattern32`` held every read at tt, but at ss_cold all four runs of
the mode codes stopped 20 ns after reset release with ``time reversal in Icarus Shim VPI``
(``signoff sim signoff/fuse_bank32.toml read_pattern32 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``,
read path extracted). ``program_verify`` stopped the same way at ff_cold with 10 ns, and at ss_hot
and ff_cold with 5 ns. Icarus runs ahead to the time of each analog step that ngspice tries, and it
can't go back when the analog solver then rejects that step, which a long step makes likely where the
bias starts up or the detector switches. signoff voids a run on any ngspice error, so this is a
failed run, not a warning.

``read_pattern32`` now steps at most 5 ns, which ran all 20 runs without a reversal, and
``program_verify`` keeps the print step as its maximum. A bank deck that adds a maximum step must
run at every corner of its rows before it is kept.

Once the sense stage precharged ``SL`` in reset and the bits were drawn, the clean-clone CI run
voided two of the 20 runs at 5 ns, ff_cold in mode codes 1 and 2, with reversals at clock edges
(3.675, 6.075 and 6.875 us). Both ran at 2 ns (85.5 and 89.8 CPU-s, all 32 reads), and so did they
with bypass off at 5 ns, which took 103.0 and 110.6 CPU-s. ``read_pattern32`` now steps at most 2 ns.

Bank's verification over the CPU budget (fuse_bank32)
-----------------------------------------------------

The review's clean-clone run took 208 CPU-minutes of user and system time, 37% of it in
``read_pattern32`` (3243 CPU-s) and ``program_verify`` (1433 CPU-s), and drawing the bank's leaves
will make its decks slower again. The levers were tried in the order below, each on one bench at one
corner unless given. The machine ran other simulations beside them, so each pair of figures below
was taken in the same window, and only the ratios carry over.

- The rows of ``program_verify`` now follow those of ``read_pattern32``, so the two longest benches
  start first. This moves no CPU time.
- ``read_pattern32`` is one run a mode code (the row's ``at = {mode = [0, 1, 2, 3]}``), 32 reads each,
  so its 20 runs pack across the cores. Each run starts its read at reset release, so the bank's
  pattern read no longer starts reads from the ``read`` pin or changes the mode between reads. The
  8-bit ``read_pattern`` on the extracted core and the logic testbenches still do. ``program_verify`` was not split. Its refused request needs a
  completed read first, so a deck of its own would repeat the 8.7 us read and add a third to the
  simulated time.
- A 10 ns maximum step took one mode code at tt from 196.9 to 157.9 CPU-s. It was brought back to
  5 ns by the time reversal of the entry above.
- The sequencer's clock is a digital source (``d_osc``) in the bank's sequencer rigs, since it feeds
  only the sequencer. The analog pulse had stopped the solver at both ends of every clock edge. The
  same run went from 163.4 to 138.5 CPU-s.
- Bypass and KLU took the same run from 121.3 to 95.5 CPU-s (bypass) and 104.0 CPU-s (KLU), with every
  read unchanged. They moved the margin-high trip of ``trip`` at tt by 0.7 Ohm and the refused
  current of ``program_verify`` in its fourth digit, so only ``read_pattern32``, whose figure is a
  count, uses them.
- The 31 ``PGM`` lines that stay low through ``program_verify``, and all 32 in the read benches, are
  held by the kit buffer's pull-down (1.3 kOhm at ss_hot, 742 Ohm at tt) instead of a buffer each.
  The read benches had tied them straight to ``VSS``. ``program_verify`` thus sees only ``PGM5``
  of the sequencer, and ``logic32`` checks that no other ``pgm`` line rises. With the digital clock as well,
  ``program_verify`` at tt, ss_hot and ff_cold took 729 CPU-s against 1433 CPU-s in the review's run.
- The read path's drawn leaves, extracted finger by finger as signoff does, took the bank's
  ``strobe`` at tt from 134.5 CPU-s on schematics to 155.4 CPU-s. The same deck with the bias and the
  sense stage extracted by Magic with their parallel fingers merged (signoff's extraction settings and
  ``ext2spice merge aggressive``, given as their ``extracted`` netlists) took 149.8 CPU-s. The read path's
  leaves keep signoff's extraction, since merging saves little there and a finger keeps its own
  mismatch draw.

With all of these, ``read_pattern32`` took 1105 CPU-s for its 20 runs at the five corners with the
read path extracted. The totals of the clean-clone run are in the README.

Merged extraction of the HV switch with a single finger's mismatch (fuse_switch_hv)
-----------------------------------------------------------------------------------

Magic's ``ext2spice merge aggressive`` writes the ten fingers of ``fuse_switch_hv`` as one device,
``w=10`` with ``M=10``. Copies made with m share one mismatch draw, and the kit sizes that draw by
``l w mult`` of a single finger, so the whole switch varied like one 10 um finger. In 30 fixed-seed
samples of ``switch_hv_ron`` at tt the on-resistance spread with a sigma of 0.276 Ohm, against
0.068 Ohm with every finger a device of its own and 0.087 Ohm on the schematic. The merge also gave
every copy the drain and source areas of its first finger, which left 2.9 um2 of the outer columns'
diffusion off ``A`` (17.4 um2 over the fingers, 14.5 um2 merged).

``mag/extract_merged.tcl`` now sets the kit's ``mult`` to the number of copies and puts back each
net's total junction area and perimeter over the fingers. The same samples then give a sigma of
0.087 Ohm (0.066 Ohm with ``--seed 2``, against 0.069 Ohm finger by finger), and the five corners
agree with signoff's own extraction within 0.001 Ohm. The runs were ``signoff sim CONFIG
switch_hv_ron --corner tt --samples 30``, extracted, with the merged netlist named as the cell's
``extracted`` in a copy of ``signoff/fuse_switch_hv.toml``.

Weak hold's gate left floating (fuse_bit)
-----------------------------------------

The first drawn ``fuse_bit`` failed LVS with one net more in the layout than in the schematic. The
gate of the weak hold ``MH`` was taken up on metal 2 to the p+ ring, but the via onto the ring's
metal 1 was missing, so the gate floated and the driver had no hold towards ``VPP``. The via was
added, and LVS matches (``signoff run signoff/fuse_bit.toml --only drc,lvs``).

Source columns too close to the FUSE spine (fuse_bit)
-----------------------------------------------------

The driver's ``VPP`` columns first ended on metal 3 0.35 um above the ``FUSE`` spine, which meets
the 0.3 um metal 3 spacing. The spine is 3.7 um tall, and metal 3 wider than 3 um needs 0.4 um to
unrelated metal 3 (met3.3d), so Magic found seven errors. The columns now end 0.45 um above the
spine.

Well body left floating by a tap ring without contacts (fuse_vppdet)
--------------------------------------------------------------------

The first drawing of the detector's HV well had its n-tap ring in diffusion and local interconnect
only, with no contacts down to the diffusion. Magic's DRC was clean, but the match against the
schematic found 19 nets in the layout against 18, the bodies of the six HV PMOS on a net of their
own instead of ``VPP`` (``signoff extract signoff/fuse_vppdet.toml fuse_vppdet``). Each side of the
ring now carries a row of contacts, and the ring meets the well's ``VPP`` track through one mcon and
via1. The layout then matched, npn and MIM devices included.

HVI gap between two HV NMOS (fuse_vppdet)
-----------------------------------------

With MK and MO 2.3 um apart, Magic's DRC was clean and KLayout's deck failed hvi.2a (HVI spacing
at least 0.7 um) between them (``signoff run signoff/fuse_vppdet.toml``). Magic writes HVI by
growing each thick-oxide area by 0.345 um and shrinking it back, which closes a gap under 0.69 um,
and its own rules don't check HVI spacing, so a gap between 0.69 and 0.7 um is seen only by KLayout.
MO moved 0.15 um to the right, which opens the gap past 0.7 um, and both decks pass.

Bank's leaves drawn within the CPU budget (fuse_bank32)
-------------------------------------------------------

Drawing the bank's leaves makes every bank deck slower, and 142 of the 150 CPU-minutes were already
spent. We timed the bank's ``strobe`` at tt with ``/usr/bin/time`` around ``signoff sim
signoff/fuse_bank32.toml strobe --corner tt``, the three runs side by side, the read path and the tap
switches extracted in each:

- The bits on their schematic took 105.4 CPU-s.
- The drawn bits extracted by Magic with each device's parallel fingers merged (``build/merged``,
  named as the cell's ``extracted``) took 130.7 CPU-s.
- The drawn bits extracted by signoff, a device a finger, took 279.2 CPU-s.

Both extractions gave the same strobe to valid, 27.166 ns, so the bank's configuration names the
merged netlists of ``fuse_bit`` and ``fuse_switch_hv``. signoff matches each against its schematic
and finds all of Magic's capacitance in it. ``fuse_vppdet`` is one instance and keeps signoff's own
extraction.

The trip decks gave back the time. ``trip`` ran each mode's read on a 40 us ramp over 0.72 to 1.35
times the tap, though the trip needs the slow ramp only where it crosses. The decks now find the
trip on a ramp ten times faster and run the slow ramp from 3% of the tap below it to 1% above,
falling back to the whole slow ramp where the window misses the trip. The 8-bit ``trip`` at tt went
from 15.83 to 7.42 CPU-s and the bank's from 71.04 to 25.47 CPU-s. Every trip moved by less than one
maximum step of the slow ramp (20 ns, which is 0.61 Ohm of the normal tap's ramp and 1.53 Ohm of the
margin-high one). The largest moves were +0.69 Ohm in the bank's margin-high trip and -0.39 Ohm in
its normal trip at tt, and +0.44 Ohm in the 8-bit margin-high trip at ss_hot. A window from 6% below
the coarse trip moved the 8-bit normal trip at tt by -0.27 Ohm against -0.12 Ohm from 3%, so the
moves are the step grid, not the window. ``sense_trip`` now sweeps in 1% steps first and then only
the 0.05% grid points within 2% of that crossing, the same points as before, and gives the same trip
to every printed digit (2.68 to 2.26 CPU-s at tt).

The clean-clone run with every leaf drawn took 140.6 CPU-minutes and 1290 s on 8 cores, against
142.0 and 1316 s before the bank's leaves were drawn. In the 1290 s run, ``make signoff`` ran the
leaves' configurations beside the bank's and the macro's. It now runs every configuration in turn on
all the cores, because on two cores the leaves' runs beside the bank's outnumbered the cores and the
bank's long runs reached their wall-clock time-outs.

Strobe to valid over its limit with the bits drawn (fuse_bank32)
----------------------------------------------------------------

With the bits drawn and extracted, the bank's strobe to valid at ss_hot rose from 37.42 ns (bits on
their schematic, the CI run of the README before) to 42.405 ns, over the 40 ns limit, in the
margin-high read of a 5 kOhm fuse (``signoff sim signoff/fuse_bank32.toml strobe --corner ss_hot``).
Each bit adds about 26.5 fF of wiring to ``SL``, 14.9 fF of it between the read switch's source and
drain columns, so ``SL`` gains about 0.85 pF over its 32 bits.

The waveforms show where the time goes. While ``SRST`` holds ``OUT`` at ``VSS``, the fuse leg's clamp
M4 conducts from ``SL`` into ``OUT`` and holds ``SL`` at about 10 mV, so the select cycle charges
nothing. Once ``SRST`` falls, the mirror's current first lifts ``SL`` to 0.22 V, which takes about
25 ns at ss_hot, and only then does the difference current lift ``OUT`` to the Schmitt. Three repairs
were tried and dropped before the fourth was kept:

- A switch from ``SL`` to ``RL`` while ``SRST`` is high (the 8-bit select switch, gate on the
  buffered ``SRST``) gave 4.48 ns at ss_hot. But M4 still conducts into the reset ``OUT``, so the
  reference leg carried the fuse's current too, ``RL`` fell to 0.09 to 0.12 V and the mirror's gate
  was driven far from its settled level. At release the mirror lifted ``OUT`` by 0.18 to 0.41 V even
  over a 500 Ohm fuse. The bank's ``trip`` deck starts its slow ramp 3% of the tap below the trip and
  found ``DOUT`` already high there in all six reads at ss_hot, so a fuse a few percent under its trip
  would read blown.
- ``M5`` of ``fuse_sense`` resetting ``OUT`` to ``RL`` instead of ``VSS`` keeps ``SL`` near 0.17 V
  and gave 38.64 ns at ss_hot with the sense stage drawn. But ``M5`` passes the mirror's excess
  current into ``RL``, the mirror's gate moves by about 20 mV and takes about 30 ns to recover, and
  the 8-bit macro's strobe to valid at ss_hot went from 24.25 to 30.99 ns
  (``signoff sim signoff/fuse_macro.toml strobe --corner ss_hot``, core drawn). It weakens the
  signed-off macro and leaves the bank over its 34 ns budget before the assembly adds its trunk.
- ``OUT`` reset to a diode's level, with the sense stage on its schematic: ``M5`` into a
  diode-connected nfet_01v8 W 20 L 0.5 gave 7.19 ns at ss_hot, with ``SL`` held at its final 0.216 V.
  At ss_cold in a margin-low read, ``M5`` stood on the diode at 0.73 V with its body on ``VSS`` and
  held ``OUT`` at 1.40 V through the reset, above the Schmitt's rising threshold. A diode-connected
  nfet_01v8_lvt W 10 L 0.15 above ``M5`` held ``OUT`` at 0.71 to 0.74 V there, at the Schmitt's
  lowest falling threshold in its worst-case sets (0.740 V), and its source fell 0.17 V below
  ``VSS`` when ``SRST`` fell (``read_pattern32`` at ss_cold, mode 0).

The kept repair opens the clamp's drain during the reset instead of moving ``OUT``. M4 now drains
to its own node ``D4``, which M9 (nfet_01v8 W 8 L 0.15, gate on ``SRST`` inverted inside the cell)
joins to ``OUT`` while sensing. In the reset M9 opens, and M10 (nfet_01v8 W 4 L 0.15, gate on
``SRST``) holds ``D4`` a threshold below ``VDD``, so M4 keeps ``SL`` at its operating point from
``VDD``. ``OUT`` is still reset to ``VSS`` and the mirror is not touched. With the sense stage drawn,
strobe to valid is 13.61 ns at ss_hot and 10.41 ns at ss_cold on the bank, and 13.41 ns at ss_hot on
the 8-bit macro against 24.25 ns before (``signoff sim signoff/fuse_bank32.toml strobe``,
``signoff sim signoff/fuse_macro.toml strobe``). The trips moved by -0.6% at tt on the 8-bit macro
(normal 1945.4 Ohm against 1957.7 Ohm) and by -1% at ss_hot on the bank (2303.3 Ohm against 2325.6
Ohm), because the fuse leg's clamp now sees a slightly different drain. Each read of the bank's
``trip`` at ss_hot ran its coarse and its slow ramp only, so no read near the trip was disturbed. The
first ``program_verify`` after the change stopped in its excursion check, which found no waveform for
``D4``. The deck's list of thin-oxide nets now holds ``D4`` and ``SRST_N``.

Program current with VPP tied to VDD over its limit with the bit drawn (fuse_bank32)
------------------------------------------------------------------------------------

The first clean-clone run with the bits drawn gave 5.033 mA in ``pulse_with_vpp_at_vdd`` at fs_cold,
over the 5 mA that keeps a fresh fuse whole while ``VPP`` is tied to ``VDD`` (1.98 V), against
4.91 mA with the bits on their schematic. The extracted driver carries no source and drain series
resistance, which the schematic's ``nrd`` and ``nrs`` gave it, so it drives about 1.5% more. The
driver is now W 91 (14 fingers of 6.5 um) instead of W 98. That gives 4.719 mA at fs_cold and still
7.082 mA into a fresh 250 Ohm fuse at ss_hot, against the 6 mA floor (``signoff sim
signoff/fuse_bank32.toml program --corner fs_cold`` and ``--corner ss_hot``, bits extracted). The
straps keep their cut counts for 25 mA, and the planted latching gate drive was redrawn on the
narrower driver.

Planted gate-drive fault no longer simulated once the bit was drawn (fuse_bank32)
---------------------------------------------------------------------------------

The bank's planted latching gate drive patched only ``xschem/gen_fuse_bit.py``. Once ``fuse_bit``
had its layout key, the bank simulated the bit's extraction, so the patched schematic never reached
a deck. signoff then refused the extraction against the patched schematic, and the row gave no
value (``signoff run signoff/fuse_bank32.toml --only faults``): the fault counted as caught by a
netlist mismatch, not by its figure. The patch now draws the same latch in ``mag/fuse_bit.tcl`` as
well, so the extraction matches and ``fuse_current_vdd_lost_in_pulse`` catches it (296.8 to 358.0 uA
in the clean-clone run).

Rejected equalizer left in the bank's netlist
---------------------------------------------

The SL-to-RL switch of the first strobe repair was taken out of the bank's configuration but stayed
in one commit of ``spice/fuse_bank32.spice`` and its generator, so every bank deck of that commit
stopped with an unknown subcircuit ``fuse_switch``. The netlist and its generator agreed, so the
generator's own check in the tests passed, and only a bank deck showed it. Both were put back in the
next commit.
