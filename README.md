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
writer (`schematic.py`), and each is drawn by one Magic Tcl script in `mag/`. The core
`spice/fuse_read.spice` is hand-written SPICE. `mag/fuse_read.tcl` assembles it from the leaves'
GDS with hand-placed straps and writes its LEF, and sign-off simulates the whole core from that
layout, extracted. The sequencer is `rtl/fuse_seq.sv`.

A second macro, the 32-bit programmable bank `fuse_bank32` with its sequencer `fuse_seq32`, reads
32 fuses on the same sense path and can blow each of them from a program supply `VPP` of 3.0 to 3.6 V.
Its leaves are drawn and simulated extracted, but the bank is not assembled yet, so its `SL` trunk,
its `VPP` feed and the wiring between its blocks are still estimated (below).

The datasheet with the read sequence, the margin-read procedure, the results and the read model is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

The run of `.ci/run` behind the figures below, on a clean clone with an empty HOME, took 1290 s on 8
cores and 140.6 CPU-minutes of user and system time (8264 s user, 175 s system, `time` around
`.ci/run`, so the package installs are in it too), against the project's budget of 150 CPU-minutes,
about 80 minutes on 2 cores. In that run `make signoff` ran the leaves' configurations beside the
bank's and the macro's; it now runs every configuration in turn, on all the cores. The latest run,
of the same circuits and benches, on 8 cores of a 2.6 GHz Intel Xeon, took 2970 s and 340.1
CPU-minutes (20224 s user, 182 s system): over the budget, so CI can't finish in 120 minutes on a
2-core machine of that speed. That miss stands on `signoff/pending` as `ci_cpu_budget`. The run gave
the same verdicts, the same read-current, power-down and strobe figures, and trip rows of the macro
and the bank within 0.7 Ohm of those below (the bank's margin-high trip at ff_cold, 2852.7 against
2853.4 Ohm, under one 1.53 Ohm step of that read's slow ramp). `signoff run` ran on each
configuration in `signoff/`. The macro's configuration and every drawn block's own ended SIGNOFF
PASS, and the bank's SIGNOFF OPEN, with only the rows of `signoff/pending` failing. Every figure
below comes from the 1290 s run. The macro's rows simulate the whole core
`fuse_read` extracted from its layout as one cell (capacitance only), with the sequencer in d_cosim (Icarus) where a bench reads and the kit's
sky130_fd_sc_hd__buf_2 at transistor level as the logic's driver. signoff's own table calls that
netlist "schematic", because a configuration of kind models names no layout of its own. The drawn
leaves' rows come from their own configurations, each on the extracted leaf alone.

| Row | Bench | Limit | Result | Netlist |
|---|---|---|---|---|
| `read_typical`, `read_corners` | `read_pattern` | 32 reads | 32 at every corner | core extracted |
| `trip_normal` | `trip` | 1500 to 2500 Ohm | 1635.1 (ff_cold) to 2302.9 Ohm (ss_hot) | core extracted |
| `trip_normal_wc` | `trip_wc` | 1500 to 2500 Ohm | 1596.5 (ff_cold) to 2356.5 Ohm (ss_hot) | core extracted |
| `trip_normal_mismatch` | `trip`, 30 samples | 1500 to 2500 Ohm | 1603.9 (ff_cold) to 2328.6 Ohm (ss_hot) | core extracted |
| `trip_normal_stretch` (stretch) | `trip` | 1800 to 2200 Ohm | missed at ss_cold, ss_hot, ff_cold and ff_hot | core extracted |
| `trip_margin_low` | `trip` | 750 to 1250 Ohm | 820.7 (ff_cold) to 1159.0 Ohm (ss_hot) | core extracted |
| `trip_margin_high` | `trip` | 2625 to 4375 Ohm | 2853.6 (ff_cold) to 4016.5 Ohm (ss_hot) | core extracted |
| `strobe_to_valid` | `strobe` | at most 40 ns | 13.41 ns (ss_hot) | core extracted |
| `fuse_voltage` | `fuse_stress` | at most 0.4 V | 0.290 V (ff_hot) | core extracted |
| `read_current` | `read_current` | at most 1.5 mA | 0.291 mA (tt, mean over the strobe window) | core extracted |
| `powerdown_current` | `powerdown` | at most 5 uA | 0.578 uA (ff_hot, `DOUT` holding 1) | core extracted |
| `bias_startup` | `bias_startup` | at most 1 us | 0.698 us (ss_cold) | core extracted |
| `model_trip` | `model` | at most 10% | 0.60% (ss_cold) | model against core extracted |
| `logic_failures`, `logic_reads_checked`, `logic_reset` | `logic` | 0, at least 24, 0 | 0 failures, 168 bits, 0 unknown outputs | RTL in Icarus |
| `flow_violations`, `flow_setup_slack`, `flow_hold_slack` | `flow` | 0, at least 0 ns, at least 0 ns | 0, 37.06 ns, 0.183 ns | stock flow, sky130hd |
| `ref_sat_margin` (own) | `trip` | at least 0.05 V | 0.224 V (ss_cold) | core extracted |
| `loop_phase_margin` (own) | `loop` | at least 45 degrees | 71.9 degrees (ff_hot) | core extracted |
| `beta_loop_gain` (own) | `loop` | at most 0.8 | 0.527 (ff_hot) | core extracted |
| `core_trip_normal` (own, `fuse_read`) | `trip` | 1500 to 2500 Ohm | 1635.5 to 2302.9 Ohm | core extracted |
| `sl_rl_strap_difference` (own, `fuse_read`) | `wiring` | at most 1 Ohm | 0.476 Ohm | drawn geometry |
| `sl_capacitance` (own, `fuse_read`) | `wiring` | at most 250 fF | 84.4 fF | core extracted |
| `out_control_coupling` (own, `fuse_read`) | `wiring` | at most 0.5 fF | 0.329 fF (`pd_buf`) | core extracted |
| `sense_trip_error` (own, `fuse_sense`) | `sense_trip`, 30 samples | -4 to 4% | -2.62 to 2.70% | extracted |
| `ladder_ratio_error` (own, `fuse_ladder`) | `ladder_dc`, 30 samples | -2.1 to 2.1% | -1.23 to 1.38% | extracted |
| `schmitt_hysteresis_wc` (own, `fuse_schmitt`) | `hysteresis_wc` | at least 100 mV | 118.0 mV (ff corners) | extracted |
| `bias_vtrip` (own, `fuse_bias`) | `bias_vtrip` | 0.15 to 0.25 V | 0.175 (ss_hot) to 0.207 V (ff_cold) | extracted |
| `switch_ron` (own, `fuse_switch`) | `switch_ron` | at most 60 Ohm | 48.05 Ohm (ss_hot) | extracted |
| `buf_delay` (own, `fuse_buf`) | `buf_delay` | at most 2 ns | 0.553 ns (ss_cold) | extracted |
| `latch_strobe` (own, `fuse_latch`) | `latch_strobe` | at most 3 ns | 0.770 ns (ss_cold) | extracted |
| `bit_program_current_250` (own, `fuse_bit`) | `bit_program` | 6 to 20 mA | 7.08 (ss_hot) to 11.17 mA (ff_cold) | extracted |
| `switch_hv_ron` (own, `fuse_switch_hv`) | `switch_hv_ron` | at most 100 Ohm | 88.73 Ohm (ss_hot) | extracted |
| `vppdet_trip` (own, `fuse_vppdet`) | `vppdet` | 2.2 to 2.8 V | 2.453 (ff_hot) to 2.473 V (ss_cold) | extracted |

The stretch window of 1.8 to 2.2 kOhm is printed and missed at the four outer corners, as
`signoff/pending` records, because the untrimmed ladder alone moves by 1.110 to 1.189 at the slow
corners and 0.839 to 0.898 at the fast ones. The datasheet gives the limits of the project's own
rows with their reasons.

Five planted faults in `tests/faults` are applied to copies of the project by the sign-off run,
and each was caught in that run:

- A sequencer that starts a read on the level of `read` fails `read_typical` (24 of 32 reads) and
  `logic_failures` (36 failed checks).
- The margin-low and margin-high slices placed in each other's slots by the assembly script, so
  each tap switch lands under the other's ladder tap, fail `trip_margin_low`. The margin-low read
  then trips above the end of its ramp, and the bench reports that end, 1309.5 Ohm.
- The ladder's `SL` shunt strapped onto the `RL` line by the assembly script, which moves the read
  model's shunt figures, fails `trip_normal` (1396.8 Ohm at tt).
- A ladder whose `THI` port is strapped to the wrong unit's head fails LVS of `fuse_ladder`.
- Fuse pins labelled from the wrong end of the select row fail LVS of `fuse_read`.

## Worst-case parameter sets

The sense stage is judged at per-performance worst-case parameter sets (Schwencker et al., Analog
Circuit Sizing using Adaptive Worst-Case Parameter Sets, sections 2 and 3). For each figure and
bound, the search in `sector_fuse` takes temperature and supply to the ends that the sign of their
gradient gives, then places the kit's mismatch on the beta = 3 ellipsoid from a linearisation over
every threshold and every poly body and head, and repeats until the set turns less than 5 degrees.
It finds the devices of the extracted core by connectivity, so it runs on the flat cell that
sign-off simulates. All points of one search run in one ngspice process, in 76 to 77 simulations a
corner for the two trip bounds and 27 to 29 for the hysteresis.

| Figure (same CI run) | ss corners | ff corners | tt | Limit |
|---|---|---|---|---|
| Normal trip, lower set (Ohm) | 2103.9 | 1596.5 | 1856.9 | at least 1500 |
| Normal trip, upper set (Ohm) | 2356.5 | 1784.3 | 2077.4 | at most 2500 |
| Schmitt hysteresis, lower set (mV) | 148.7 | 118.0 | 131.3 | at least 100 |

Lower trip sets land at -40 C and 1.98 V, upper ones at 125 C and 1.62 V, and the hysteresis sets
at 125 C and 1.62 V. `doc/worst_case.rst` (`make worst-case-table`) compares them with 30
fixed-seed Monte Carlo samples at ss_cold, ss_hot, ff_cold and ff_hot, and with 300 samples at
ss_hot and ff_cold, where the trip's extremes lie. In that run, with 300 samples each set agreed with the Monte Carlo: mean + 3 sigma was 2382.7 Ohm at ss_hot against the upper set's 2379.4 Ohm, and mean - 3 sigma 1598.4 Ohm at ff_cold against the lower set's 1601.5 Ohm. The 30-sample comparison at ff_cold differed by 0.2 Ohm beyond its allowance only because those 30 seeds had a sigma of 16.88 Ohm against 13.61 Ohm from 300. The slow and fast corners alone
understate the spread: the normal trip reads 2302.9 Ohm at ss_hot, its 30 samples there reach
2328.6 Ohm, and its upper worst-case set 2356.5 Ohm. The worst-case table was run before the
bias gained its start-up capacitor M14, the Schmitt its capacitor M7 and the sense stage its
precharge of `SL` (M9 to M12), each of which adds mismatch draws and moves the trip, so its figures
and the comparisons above are those of that earlier run, and it has not been run again since.

## Layout

Every leaf is drawn by one Magic Tcl script in `mag/`, and `mag/fuse_read.tcl` places them from
their GDS and draws each net between them as a hand-placed strap. The areas are `CELL.area_um2`
of each configuration in the CI run.

| Block | Size (um) | Area (um2) | Matching drawn |
|---|---|---|---|
| `fuse_read` | 164.24 x 80.30 | 13188 | the assembled core, below |
| `fuse_sense` | 72.20 x 40.10 | 2895 | Mirror pair in two rows of fourteen fingers (AABBBBAAAABB over BBAAAABBBBAA, twelve active and an end dummy at each end), clamp pair ABBA over BAAB, end dummies tied off |
| `fuse_ladder` | 164.24 x 17.46 | 2868 | 49 units in one row: the seven ladder units in the centre with the centroids of the 1, 2 and 3.5 kOhm sections on it, the two shunts interleaved S Q Q S outward, a dummy at each end |
| `fuse_bias` | 80.00 x 41.00 | 3280 | M2 M2 M1 M2 M2 in one row with end dummies, M3 and M4 as M3 M4 M4 M3 with dummies, R2 and R3 as twelve equal units interleaved b a b, R1 between dummies, both MIM capacitors over the devices on one bottom plate, a guard ring |
| `fuse_schmitt` | 11.48 x 11.26 | 129 | none needed |
| `fuse_latch` | 9.80 x 8.20 | 80 | none needed |
| `fuse_buf` | 4.60 x 8.20 | 38 | none needed |
| `fuse_switch` | 4.55 x 7.10 | 32 | none needed |
| `fuse_bit` | 25.00 x 40.00 | 1000 | a tile of the bank, its read switch the cell `fuse_switch_hv` itself |
| `fuse_switch_hv` | 9.89 x 12.58 | 125 | none needed |
| `fuse_vppdet` | 38.79 x 79.86 | 3100 | 21 resistor units in one interleaved row with end dummies, Q1 at the centre of a 3 x 3 npn array, mirror pairs side by side |

The core is built in bands from the bottom edge up. The fourteen input buffers stand along the
bottom edge with every pin there, each select and tap switch above its own buffer, and the fuse pins
between the select pins. The ladder lies above the switches, and the sense stage, mirrored so that
`SL` and `RL` leave it towards their own switches, and the bias sit above the ladder. The Schmitt
trigger and the latch fill the empty corner under the sense stage's mirror, beside `OUT`. The core
takes 0.0132 mm2 of its 0.015 mm2 budget.

Only capacitance is extracted, so the resistance of the straps is computed from the drawn geometry.
`SL` and `RL` leave the sense stage through identical stacks, cross the ladder on metal 5 and run
along one metal 5 track to their switches, and every switch lands on its trunk through the same
stack. From the sense stage, `SL` measures 3.04 to 3.37 Ohm to the eight select switches and `RL`
3.31 to 3.51 Ohm to the three tap switches (bench `wiring`, `sector_fuse/wiring.py`), so the legs
differ by at most 0.476 Ohm, 0.024% of the normal trip. The shunt straps differ by 2.33 Ohm in
series with 9.7 kOhm, which moves the trip by about 0.005%. The sense node `OUT` runs on metal 4
under a metal 5 plate on `VSS` to the Schmitt, and its largest extracted coupling to a control line
is 0.329 fF, to the buffered `PD`. `SL` carries 84.4 fF of extracted wiring.

Inside the ladder, the straps and contacts are computed by `tools/ladder_straps.py`. The common-centroid order gives the
straps spans of two to four units, so each strap has its own set of metals. Two straps cross each
other over the heads on separate metals, and the third passes over both on a track beyond the
guard ring, with metal 1 to metal 4 stacked. Every junction is at most 1 Ohm: the two bridges
measure 0.59 Ohm and the four straps 0.71 to 0.91 Ohm. Together they add 3.55 Ohm (0.18%) at the
normal tap, inside its 0.3% line, and -0.012% and -0.035% to the two tap ratios.

![fuse_read](doc/fuse_read.png)

The leaves' pictures are in `doc/` (`fuse_sense.png`, `fuse_ladder.png`, `fuse_bias.png`,
`fuse_schmitt.png`, `fuse_latch.png`, `fuse_buf.png`, `fuse_switch.png`, and the bank's
`fuse_bit.png`, `fuse_switch_hv.png`, `fuse_vppdet.png`).

## Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges: slow and cold at 1.98 V, fast and hot at 1.62 V, and passives against transistors at both
temperature ends. `doc/crossings.rst` lists every figure (`make crossings`, with the core extracted
and each drawn leaf alone). Every row holds there, the normal trip spanning 1679.3 to 2271.9 Ohm,
the sense stage's own row -2.62 to 2.65% over 30 samples at each crossing, the clamp voltage of the
bias 0.171 to 0.211 V and the switch at most 48.05 Ohm. Only the stretch window is missed, as at the
sign-off corners.

The bank's benches ran at the same crossings with `VPP` at the other end of its range (3.6 V with
slow transistors, 3.0 V with fast ones), from schematics. Its normal trip spans 1677.8 to 2275.0 Ohm,
the program current 7.75 to 15.77 mA, the detector's threshold 2.216 to 2.740 V and the fuse voltage
at most 0.358 V. The thin-oxide excursion in `prog_supply` is missed there as at the sign-off
corners, 0.321 to 0.364 V at the three cold crossings. These bank crossings were run before the
repairs of the review of the programmable bank (the bandgap detector, the weak select buffer, the
capacitor on the Schmitt's stack node, the buffered program benches and the read path extracted),
and have not been run again since. The detector alone was run at 16 skewed corners after its
redesign (doc/failures.rst). None of the crossings, the 8-bit macro's included, has been run since the
sense stage began to hold `SL` at its operating point through the reset, or with the bank's leaves
drawn.

## The 32-bit programmable bank

Every device that the top terminal of a fuse reaches is a g5v0d10v5 device, because that terminal
rises to `VPP` in a pulse. Each `fuse_bit` holds an HV read switch, an HV PMOS program driver (W 91
L 0.5) with a gate drive that cannot latch, an idle bleed and the buffers of `SEL` and `PGM`. The
read switch's gate buffer is weak (MS3 W 0.42), so the switch turns on in about 10 ns and its gate
edge does not kick an open fuse. The ladder taps use the same HV switch (`fuse_switch_hv`).
`fuse_vppdet` is a bandgap comparator (a Brokaw cell of npn_05v5 devices on half of `VPP`), which
tells the sequencer whether `VPP` is above 2.45 to 2.48 V (`vppdet` in the CI run, extracted).
`spice/fuse_bank32.spice` places the 32 bits along `SL`, fed from the middle of the array, beside the
signed-off bias, sense stage, ladder, Schmitt, latch and buffers. It is typed out by
`tools/gen_fuse_bank32.py` and carries 2 Ohm of `SL` to each end bit until the bank is assembled.

The three leaves are drawn, each by one Magic Tcl script with a configuration of its own. `fuse_bit`
is a 25 x 40 um tile whose `SL` track runs along its top edge, so that the assembly can mirror a second
row of 16 about it. Its rails cross it at fixed heights (`VSS` and `VDD` on metal 1, `VPP` on 4.2 um
of metal 4, `SL` on metal 4), `FUSE`, `SEL` and `PGM` leave on its bottom edge, and a 6 um channel at
its left edge holds no metal 3 for the upper row's pins. Every strap and cut from `VPP` through the
driver to `FUSE` is sized for 25 mA by the kit's DC current density at 90 C. The read switch of each
bit is the cell `fuse_switch_hv` itself. The bank's rows simulate `fuse_bit` and `fuse_switch_hv` from
Magic's extraction with each device's parallel fingers merged (`mag/extract_merged.tcl`), since a
device a finger took the bank's `strobe` bench at tt from 130.7 to 279.2 CPU-s (doc/failures.rst,
extracted bits). With the 32 bits drawn, their
`SL` capacitance took strobe to valid over 40 ns, because the reset of the sense node also pulled
`SL` to `VSS`. The sense stage now holds the fuse leg's clamp off the reset sense node, so `SL` stays at
its operating point through the reset (doc/failures.rst gives the attempts).

A program request is a rising edge of `prog` with `prog_key` at 0xA5, after a completed read. The
sequencer enables the detector, refuses the request while `VPP` is low, then drives one 10 us pulse
on `pgm` of the bit with the sense path powered down, and verifies the bit with a margin-high read,
up to three pulses. The datasheet gives the sequence and `doc/margin_read.rst` the tester's
procedure.

| Port of `fuse_bank32` | Direction | Description |
|---|---|---|
| `VDD`, `VSS` | supply | 1.62 to 1.98 V |
| `VPP` | supply | 3.0 to 3.6 V while programming, else `VDD` or 3.0 to 3.6 V |
| `FUSE0` to `FUSE31` | analog | Top terminal of each fuse, whose other terminal is `VSS` |
| `SEL0` to `SEL31`, `PGM0` to `PGM31` | input | One-hot read select, one-hot program select |
| `VPPDET_EN`, `VPP_OK` | input, output | Enables the `VPP` detector, and its result |
| `TAP_LO`, `TAP_NOM`, `TAP_HI`, `PD`, `SRST`, `STROBE`, `DOUT` | | As on `fuse_read` |

`fuse_seq32` adds `prog`, `prog_addr[4:0]`, `prog_key[7:0]`, `prog_busy`, `prog_done`, `prog_fail`
and `prog_refused` to the ports of `fuse_seq`, with `trim` 32 bits wide.

### Results of the bank

The bank's rows come from the same CI run as the table above (`signoff/fuse_bank32.toml`, SIGNOFF
OPEN). Every leaf is simulated extracted from its own layout, the bits and the HV switches with their
fingers merged, and the bank's `SL` trunk, `VPP` feed and wiring between leaves from the schematic
with estimated loads. The read benches select bit 0, the farthest from the `SL` feed, and
every read row takes the limit of the specification's row of the same name. The short benches
(`switch_hv_ron`, `fuse_stress`, `program`, `vppdet`, `trip`) also run at three skewed corners:
sf_hot (sf, 1.62 V, 125 C, res and cap high, `VPP` 3.0 V), fs_hot (fs, 1.62 V, 125 C, res and cap low,
3.0 V) and fs_cold (fs, 1.98 V, -40 C, res and cap high, 3.6 V).

| Row | Bench | Limit | Result |
|---|---|---|---|
| `read_typical`, `read_corners` | `read_pattern32`, one run a mode code | 32 reads a run, 128 a corner | 32 in every run, 128 at every corner |
| `trip_normal` | `trip` | 1500 to 2500 Ohm | 1634.3 (ff_cold) to 2329.8 Ohm (sf_hot) |
| `trip_normal_wc` | `trip_wc` | 1500 to 2500 Ohm | 1595.4 to 2357.6 Ohm |
| `trip_margin_low` | `trip` | 750 to 1250 Ohm | 819.7 to 1168.8 Ohm (sf_hot) |
| `trip_margin_high` | `trip` | 2625 to 4375 Ohm | 2853.4 to 4079.4 Ohm |
| `ref_sat_margin` | `trip` | at least 0.05 V | 0.226 V (ss_cold) |
| `strobe_to_valid` | `strobe` | at most 40 ns | 13.61 ns (ss_hot) |
| `fuse_voltage` | `fuse_stress` | at most 0.4 V | 0.320 V (fs_cold) |
| `read_current` | `read_current` | at most 1.5 mA | 0.289 mA (tt, mean over the strobe window) |
| `powerdown_current` | `powerdown` | at most 5 uA | 0.662 uA (ff_hot, `VPP` at 3.6 V, `DOUT` holding 1) |
| `bias_startup` | `bias_startup` | at most 1 us | 0.698 us (ss_cold) |
| `loop_phase_margin` | `loop` | at least 45 degrees | 71.8 degrees (ff_hot) |
| `beta_loop_gain` | `loop` | at most 0.8 | 0.527 (ff_hot) |
| `model_trip` | `model` | at most 10% | 0.57% (ss_cold) |
| `switch_hv_ron` | `switch_hv_ron` | at most 100 Ohm | 95.61 Ohm (fs_hot) |
| `vppdet_trip`, at 1.62 V and 1.98 V | `vppdet` | 2.2 to 2.8 V | 2.447 (ff_hot) to 2.478 V (fs_cold) |
| `vppdet_low_at_vdd`, `vppdet_low_disabled` | `vppdet` | 0 | 0 |
| `vppdet_disabled_current` | `vppdet` | at most 100 nA | 25.8 nA (ff_hot) |
| `program_current_100`, `program_current_250` | `program` | 6 to 20 mA | 7.08 (ss_hot, 250 Ohm) to 17.09 mA (ff_cold, 100 Ohm) |
| `program_blow_100`, `program_blow_250` | `program` | blown | blown by one 10 us pulse at every corner |
| `program_peak_current` | `program` | at most 25 mA | 17.10 mA (ff_cold) |
| `unselected_fuse` | `program` | at most 50 mV | 0.841 mV (ff_cold) |
| `pulse_with_vpp_at_vdd`, `no_blow_with_vpp_at_vdd` | `program` | at most 5 mA, none blown | 4.72 mA (fs_cold), none blown |
| `thin_oxide_program` | `program` | at most 0.3 V | 0.089 V (ss_cold) |
| `thin_oxide_stress_program` | `program` | at most 2.28 V | 2.058 V (ff_hot) |
| `fuse_current_*`, four sequences and `VDD` lost in a pulse | `prog_supply` | at most 100 uA | at most 0.398 uA |
| `thin_oxide_prog_supply` | `prog_supply` | at most 0.3 V | missed: 0.552 V (ss_cold), 0.532 V (ff_cold), 0.422 V (tt) |
| `thin_oxide_stress_prog_supply` | `prog_supply` | at most 2.28 V | 2.058 V (ff_hot) |
| `program_verify_*` at tt, ss_hot, ff_cold | `program_verify` | refused, at most 100 uA, blown, done, at most 3 pulses, at most 25 mA | refused, at most 0.00011 uA in any fuse; then blown in one pulse, verified with prog_done, peak 7.08 (ss_hot) to 11.17 mA (ff_cold) |
| `thin_oxide_program_verify` | `program_verify` | at most 0.3 V | 0.214 V (ff_cold) |
| `thin_oxide_stress_program_verify` | `program_verify` | at most 2.28 V | 2.194 V (ff_cold) |
| `logic32_failures`, `logic32_requests`, `logic32_reset`, `logic32_pgm_in_reset` | `logic32` | 0, at least 9, 0, 0 | 0, 19, 0, 0 (RTL in Icarus) |
| `flow32_violations`, `flow32_setup_slack`, `flow32_hold_slack` | `flow32` | 0, at least 0 ns, at least 0 ns | 0, 27.83 ns, 0.085 ns |

Strobe to valid is 13.61 ns at ss_hot, inside the bank's 34 ns budget. With the bits drawn it had
been 42.4 ns, over its limit, until the sense stage was changed to keep `SL` at its operating point
through the reset. The worst excursion of `program_verify` is the latch's store node, 0.214 V above
`VDD` at ff_cold in a read, within 0.3 V and over the 0.1 V budget. That of `program` is now 0.089 V.

The bank's leaves each end SIGNOFF PASS in their own configurations, with their rows in the first
table: `fuse_bit` (25.00 x 40.00 um), `fuse_switch_hv` (9.89 x 12.58 um) and `fuse_vppdet`
(38.79 x 79.86 um). The slip planted in `fuse_bit`'s script, its `FUSE` trunk landed on the read
switch's `SL` tracks, fails LVS ("the ports FUSE and SL are shorted").

The two planted faults of the bank were caught in the same run: the latching gate drive, now drawn
in the bit's layout as well as its schematic, by `fuse_current_vdd_lost_in_pulse` (296.8 to 358.0 uA),
and the controller that no longer samples `vpp_ok` by `logic32_failures` (3 failed checks). The
missed row `thin_oxide_prog_supply` and the bank's assembly are in `signoff/pending` with their
reasons.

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
(about 25 minutes with CROSSING_CORES=8, the bank included), `make worst-case-table` (about 70 minutes with WC_JOBS=4, most of it
the 300-sample runs) and `make plots` (about 3 minutes on two cores), which reruns the trip bench at
five temperatures at tt, ss and ff, one read's waveforms at tt, the read model at tt and the timed
read at ss_cold, and redraws the datasheet's plots and the layout pictures.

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
tester's margin-read procedure in `doc/margin_read.rst`. The design reviews of the plan, of the
first cut, of the signed-off macro and of the bank's plan are in `doc/design_review.rst`, and the design failures met
so far, with their causes and fixes, are in `doc/failures.rst`.

## Tools

The project needs, on PATH: ngspice 45 built with d_cosim and Icarus support (`ivlng`), xschem,
Magic, Netgen and KLayout (for sign-off's DRC, LVS and extraction, and the layout pictures), Icarus
Verilog, Yosys and OpenROAD with the stock OpenROAD flow scripts under `FLOW_HOME`, GNU make,
Python 3.11 with pytest, numpy, scipy and matplotlib, and the SKY130 kit (sky130A) under
`PDK_ROOT`. `.ci/run` installs the Python packages and checks that the rest is present.

Sign-off needs the `signoff` command, which judges every row of `signoff/fuse_macro.limits.toml`,
of the drawn blocks' own configurations and of the bank's `signoff/fuse_bank32.toml` at the corners
of `signoff/corners.limits.toml`, and checks the LEF that Magic writes for `fuse_read`. Its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
