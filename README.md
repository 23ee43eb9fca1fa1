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
xschem schematics in `xschem/`, the core `spice/fuse_read.spice` is hand-written SPICE, and the
sequencer is `rtl/fuse_seq.sv`.

## Results

Every figure below comes from one whole `signoff run signoff/fuse_macro.toml` (verdict SIGNOFF
OPEN) on the schematic, with every analog block as transistors, estimated wire loads, and the
sequencer in d_cosim (Icarus) where the bench is a read. Each is the worst over the corners that
its row names. Nothing is drawn or extracted yet, so no row marked extracted in the specification
is met on an extracted layout.

| Row | Bench | Limit | Result (schematic) | Worst at |
|---|---|---|---|---|
| `read_typical` | `read_pattern` | 32 reads | 32 | tt |
| `read_corners` | `read_pattern` | 32 reads | 32 at every corner | all five |
| `trip_normal` | `trip` | 1500 to 2500 Ohm | 1614 to 2287 Ohm (1927 at tt) | ff_cold, ss_hot |
| `trip_normal_mismatch` | `trip`, 30 fixed-seed samples | 1500 to 2500 Ohm | 1586 to 2334 Ohm | ff_cold, ss_hot |
| `trip_normal_stretch` (stretch) | `trip` | 1800 to 2200 Ohm | missed at ss_hot, ff_cold, ff_hot | ff_cold |
| `trip_margin_low` | `trip` | 750 to 1250 Ohm | 811 to 1153 Ohm (971 at tt) | ff_cold, ss_hot |
| `trip_margin_high` | `trip` | 2625 to 4375 Ohm | 2807 to 3982 Ohm (3355 at tt) | ff_cold, ss_hot |
| `ref_sat_margin` (own row) | `trip` | at least 0.05 V | 0.216 V | ss_cold |
| `strobe_to_valid` | `strobe` | at most 40 ns | 14.0 ns | ss_hot |
| `fuse_voltage` | `fuse_stress` | at most 0.4 V | 0.300 V | ff_hot |
| `read_current` | `read_current` | at most 1.5 mA | 0.296 mA | tt |
| `powerdown_current` | `powerdown` | at most 5 uA | 0.37 uA | ff_hot |
| `bias_startup` | `bias_startup` | at most 1 us | 0.315 us | ss_cold |
| `trip_normal_wc`, `model_trip`, `logic_*`, `flow_*` | | | not built yet, pending | |

Rows not yet built or met are listed in `signoff/pending`, which CI prints. Two planted faults in
`tests/faults` are applied to copies of the project by the sign-off run and must each fail a row:
a sequencer that starts a read on the level of `read` (caught by `read_typical`, 24 of 32 reads),
and swapped margin tap switches in the core (caught by `trip_margin_low`, 2807 to 3982 Ohm), both
from the faults check of `signoff run signoff/fuse_macro.toml` on the schematic.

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

The sequencer, the read sequence and the margin-read procedure are described in
`doc/margin_read.rst`. The design review of the plan is in `doc/design_review.rst`, and the design
failures met so far, with their causes and fixes, are in `doc/failures.rst`.

## Tools

The project needs, on PATH: ngspice 45 built with d_cosim and Icarus support (`ivlng`), xschem,
Icarus Verilog, GNU make, Python 3.11 with pytest, and the SKY130 kit (sky130A) under `PDK_ROOT`.
`.ci/run` installs the Python packages and checks that the rest is present.

Sign-off needs the `signoff` command, which judges every row of `signoff/fuse_macro.limits.toml`
at the corners of `signoff/corners.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
