# sector-fuse

sector-fuse is a poly-fuse read macro for SkyWater SKY130. It reads an 8-bit bank of trim fuses
into a shadow register after reset, and offers two margin reads to the production tester for
screening weak fuses. The normal read threshold is 2 kOhm, held untrimmed over process, 1.62 to
1.98 V and -40 to 125 C, since the macro is what delivers the chip's trim.

One sense path serves the eight fuses. The selected fuse and a res_high_po reference ladder are
each held at the same clamped voltage by a matched pair of source followers, and a PMOS mirror
compares their currents. The trip point is therefore a resistance, set by the ladder tap, and does
not depend on the clamp voltage to first order. Matched 10 kOhm shunts on both legs keep the clamps
conducting for a blown or open fuse, which bounds the fuse voltage. A Schmitt trigger and a
transparent latch resolve the bit, and a SystemVerilog sequencer steps through the bank.

```
                 VDD
                  |
   fuse_bias   fuse_sense (lvt PMOS mirror, diode on the reference leg)
   beta mult.    |                         |
   + Vgs     -> clamp (fuse leg)        clamp (reference leg)
   multiplier    |   OUT -> fuse_schmitt -> fuse_latch -> DOUT -> fuse_seq -> trim[7:0], valid
   VCLAMP, 5 pF  SL                        RL
                 |                         |
   8 x fuse_switch (SEL0..7)        3 x fuse_switch (TAP_LO, TAP_NOM, TAP_HI)
                 |                         |
             FUSE0..7             fuse_ladder: taps at 1, 2 and 3.5 kOhm, shunts on SL and RL
```

Every control pin of the core has a two-inverter input buffer (`fuse_buf`). The leaf cells are
xschem schematics in `xschem/`, each typed out by its own generator (`gen_fuse_*.py`) on a shared
writer (`schematic.py`). The sense stage, the Schmitt trigger and the reference ladder are drawn by
one Magic Tcl script each in `mag/`, and sign-off simulates them from their extracted layouts. The
core `spice/fuse_read.spice` is hand-written SPICE, and the sequencer is `rtl/fuse_seq.sv`.

The datasheet with the read sequence, the margin-read procedure, the results and the read model is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

The last run of `.ci/run` on a clean clone ran `signoff run` on each configuration in `signoff/` in
545 s on 8 cores, and every configuration ended SIGNOFF PASS. The macro's rows simulate the core
with the drawn sense stage, Schmitt trigger and ladder extracted (capacitance only), the bias,
switches, latch and buffers as schematics with their estimated wire loads, and the sequencer in
d_cosim (Icarus) where a bench reads.

| Figure | Limit | Result |
|---|---|---|
| Pattern read in every mode (`read_corners`) | 32 reads | 32 at every corner |
| Normal trip (`trip_normal`) | 1500 to 2500 Ohm | 1640.5 to 2325.4 Ohm, 1957.8 at tt |
| Normal trip at its worst-case sets (`trip_normal_wc`) | 1500 to 2500 Ohm | 1602.2 to 2379.9 Ohm |
| Margin-low and margin-high trips | 750 to 1250, 2625 to 4375 Ohm | 824.6 to 1175.1, 2861.5 to 4050.1 Ohm |
| Strobe to valid bit, slow corners | at most 40 ns | 23.04 ns |
| Fuse voltage during a read | at most 0.4 V | 0.302 V |
| Read model against the transistors (`model_trip`) | at most 10% | 1.06% |
| Sequencer testbench and reset test | 0 failures, 0 unknown outputs | 0 and 0, 168 bits checked |
| Sequencer through the stock OpenROAD flow | no violation, no negative slack | 0 violations, setup 37.23 ns, hold 0.185 ns |

The stretch window of 1.8 to 2.2 kOhm is printed and missed at the four outer corners, as
`signoff/pending` records. The full results table, with every row and the netlist behind it, is in
the datasheet.

Four planted faults in `tests/faults` are applied to copies of the project by the sign-off run,
and each was caught in that run:

- A sequencer that starts a read on the level of `read` fails `read_typical` (24 of 32 reads) and
  `logic_failures` (36 failed checks).
- Swapped margin tap switches in the core fail `trip_margin_low`. The margin-low read then trips
  above the end of its ramp, and the bench reports that end, 1309.5 Ohm.
- The ladder's `SL` shunt wired to the reference line, which moves the read model's shunt figures,
  fails `trip_normal` (1396.8 Ohm at tt).
- A ladder whose `THI` port is strapped to the wrong unit's head fails LVS of `fuse_ladder`.

## Worst-case parameter sets

The sense stage is judged at per-performance worst-case parameter sets (Schwencker et al., Analog
Circuit Sizing using Adaptive Worst-Case Parameter Sets, sections 2 and 3). For each figure and
bound, the search in `sector_fuse` takes temperature and supply to the ends that the sign of their
gradient gives, then places the kit's mismatch on the beta = 3 ellipsoid from a linearisation over
every threshold and every poly body and head, and repeats until the set turns less than 5 degrees.
It finds the devices in the sign-off netlist by connectivity, so it runs on the extracted blocks.
All points of one search run in one ngspice process, in 76 to 77 simulations a corner for the two
trip bounds and 28 to 30 for the hysteresis.

| Figure (same CI run) | ss corners | ff corners | tt | Limit |
|---|---|---|---|---|
| Normal trip, lower set (Ohm) | 2116.7 | 1602.2 | 1865.9 | at least 1500 |
| Normal trip, upper set (Ohm) | 2379.9 | 1799.1 | 2096.2 | at most 2500 |
| Schmitt hysteresis, lower set (mV) | 148.6 | 117.9 | 131.2 | at least 100 |

Lower trip sets land at -40 C and 1.98 V, upper ones at 125 C and 1.62 V, and the hysteresis sets
at 125 C and 1.62 V. `doc/worst_case.rst` compares them with 30 fixed-seed Monte Carlo samples at
ss_cold, ss_hot, ff_cold and ff_hot, and describes the variables that the search leaves out and
why. Two of the three comparable sets agree with the samples' mean -+ 3 sigma within the sampling
allowance, and the upper trip set at ss_hot lies 14.0 Ohm beyond it, on the pessimistic side. The
slow and fast corners alone understate the spread: in the same CI run the normal trip reads
2325.4 Ohm at ss_hot, its 30 samples there reach 2350.0 Ohm, and its upper worst-case set
2379.9 Ohm.

## Layout

| Block | Size (um) | Area (um2) | Matching drawn |
|---|---|---|---|
| `fuse_sense` | 72.20 x 40.10 | 2895 | Mirror pair in two rows of fourteen fingers (AABBBBAAAABB over BBAAAABBBBAA, twelve active and an end dummy at each end), clamp pair ABBA over BAAB, end dummies tied off |
| `fuse_ladder` | 164.24 x 17.46 | 2868 | 49 units in one row: the seven ladder units in the centre with the centroids of the 1, 2 and 3.5 kOhm sections on it, the two shunts interleaved S Q Q S outward, a dummy at each end |
| `fuse_schmitt` | 11.48 x 11.26 | 129 | none needed |

The three blocks take 0.0059 mm2 (`CELL.area_um2` from `signoff run` on each block's analog
configuration). Only capacitance is extracted, so the ladder's strap and contact resistance is
computed from the drawn geometry by `tools/ladder_straps.py`. The common-centroid order gives the
straps spans of two to four units, so each strap has its own set of metals. Two straps cross each
other over the heads on separate metals, and the third passes over both on a track beyond the
guard ring, with metal 1 to metal 4 stacked. Every junction is at most 1 Ohm: the two bridges
measure 0.59 Ohm and the four straps 0.71 to 0.91 Ohm. Together they add 3.55 Ohm (0.18%) at the
normal tap, inside its 0.3% line, and -0.012% and -0.035% to the two tap ratios.

![fuse_sense](doc/fuse_sense.png)
![fuse_ladder](doc/fuse_ladder.png)
![fuse_schmitt](doc/fuse_schmitt.png)

## Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges: slow and cold at 1.98 V, fast and hot at 1.62 V, and passives against transistors at both
temperature ends. `doc/crossings.rst` lists every figure (`make crossings`, with the sense stage,
Schmitt and ladder extracted). Every row holds there, the normal trip spanning 1680 to 2273 Ohm,
and the sense stage's own row -2.62 to 2.65% over 30 samples at each crossing. Only the stretch
window is missed, as at the sign-off corners.

## Use

The main job reads the alternating 500 Ohm and 5 kOhm pattern at the typical corner in all four
mode codes, and prints the words and the verdict:

```
make read
```

The tests, as CI runs them (unit tests, the pending list, then `signoff run` on every
configuration in `signoff/`):

```
make test
```

Three longer runs stay outside CI and rewrite their pages or plots in `doc/`: `make crossings`
(about 7 minutes on 8 cores), `make worst-case-table` (about 7 minutes) and `make plots` (about
3 minutes on two cores), which reruns the trip bench at five temperatures at tt, ss and ff, one
read's waveforms at tt, the read model at tt and the timed read at ss_cold, and redraws the
datasheet's plots and the three layout pictures.

## Ports of fuse_read

| Port | Direction | Description |
|---|---|---|
| `VDD`, `VSS` | supply | 1.62 to 1.98 V |
| `FUSE0` to `FUSE7` | analog | Top terminal of each fuse, whose other terminal is `VSS` |
| `SEL0` to `SEL7` | input | One-hot fuse select |
| `TAP_LO`, `TAP_NOM`, `TAP_HI` | input | One-hot reference tap: 1 kOhm, 2 kOhm, 3.5 kOhm |
| `PD` | input | Analog power-down, active high |
| `SRST` | input | Holds the sense node low, active high |
| `STROBE` | input | Opens the output latch, active high |
| `DOUT` | output | Latched bit, 1 for a blown fuse |

The sequencer, the read sequence and the read model are described in the datasheet, and the
tester's margin-read procedure in `doc/margin_read.rst`. The design reviews of the plan and of the
first cut are in `doc/design_review.rst`, and the design failures met so far, with their causes and
fixes, are in `doc/failures.rst`.

## Tools

The project needs, on PATH: ngspice 45 built with d_cosim and Icarus support (`ivlng`), xschem,
Magic, Netgen and KLayout (for sign-off's DRC, LVS and extraction, and the layout pictures), Icarus
Verilog, Yosys and OpenROAD with the stock OpenROAD flow scripts under `FLOW_HOME`, GNU make,
Python 3.11 with pytest, numpy, scipy and matplotlib, and the SKY130 kit (sky130A) under
`PDK_ROOT`. `.ci/run` installs the Python packages and checks that the rest is present.

Sign-off needs the `signoff` command, which judges every row of `signoff/fuse_macro.limits.toml`
and of the drawn blocks' own configurations at the corners of `signoff/corners.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
