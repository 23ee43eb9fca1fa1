Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix. Every figure
is from a schematic-level ngspice run. Where no run is named, it comes from a block-level sizing
deck that was not kept in the repository; the whole-core figures can be checked with
``signoff sim signoff/fuse_macro.toml BENCH --corner CORNER``.

Trip sweep stalled at ff_cold
-----------------------------

At ff_cold every point of the ``trip`` DC sweep needed dynamic gmin stepping, so one run of 3,450
points took 9 minutes and the 30 mismatch samples there would have taken most of CI. Raising
``itl2``, ``rshunt`` and looser tolerances changed nothing; the drivers, bias, Schmitt and latch were
each replaced in turn without effect, and the same deck at 27 C stepped only 23 times, so the cause
is the ff models at -40 C rather than one block. The trip is now found by a coarse sweep in 40 Ohm
steps and a fine one in steps of 0.1% from 15% below the coarse trip, which takes about 2 minutes
at ff_cold.

The first fine window ended 2% above the coarse trip. In 3 of the 90 mismatch samples of a CI run
the margin-low trip lay higher than that, though still inside the coarse step (959 Ohm against a
coarse 940 Ohm at tt, sample 19), and the run gave no value. The window now ends 60 Ohm above the
coarse trip, past the 40 Ohm coarse step, and that sample reads 959.3 Ohm.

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
