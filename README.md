# tekne-column

tekne-column is a column of sixteen self-resetting pixels on IHP SG13G2, made to be tiled by an
implantable brain-imaging sensor. Each pixel integrates its photocurrent on a MIM capacitor and
recycles its well whenever a current-limited four-transistor Schmitt trigger, running from its own
low rail VSTI, sees the node fall to its threshold. Counting resets extends the well, so twenty
resets aim at an effective SNR of 64 dB at tens of nanowatts a pixel. A pMOS source follower and
row select drive the column line, a sample-and-hold and an OTA follower drive 2 pF, a
beta-multiplier reference biases the column, and a SystemVerilog sequencer reads the rows.

```
 bench photodiodes PD0..PD15                        VDD
     |                                               |
 [pixel 0] ... [pixel 15] --- COL ---+--- [mirror_bank: pMOS load] <-- VBP -- [bias_core]
     ^ RSEL_N0..15    ^ VLIM, VRP    |                                        VBN VLIM VRP
     |                               [sample_hold] -- HOLD --> [ota_follower] -- OUT --> 2 pF
 [level_shifter x17] <-- SEL0..15, SH (VDDD logic) <-- [readout_seq] <-- CLK, RST_N, START
```

All analog devices are sg13_hv MOS, rppd resistors and cap_cmim capacitors. Supplies are VDD 3.0
to 3.6 V, VSTI 1.5 to 1.8 V and the logic rail VDDD 1.08 to 1.32 V, over 0 to 70 C.

## Results

The figures below come from `signoff sim` runs of the bench named on the committed design, the
same runs that `signoff run` makes in CI. Each says whether it was simulated from the schematic or
from an extracted layout. The bias reference and the column load are drawn, so every bench that
holds them simulates their extracted netlists. The pixel is drawn at the column's 15 um by 20 um
pitch, and the column's benches and `signoff/pixel_strip.toml` both simulate it extracted. The
sample-and-hold, the OTA follower and the level shifters are simulated from their schematics. The
real-number model does not exist yet, so no figure comes from it. Limits are the specification's, and project rows are marked.

| Figure | Value | Limit | Netlist | Bench and corners |
|---|---|---|---|---|
| Pixels that self-reset cleanly, short run | 16 of 16 | 16 | extracted pixel | `column`, typical, slow and fast |
| Rows read correctly into 2 pF, short run | 16 of 16 | 16 | extracted pixel | `column`, typical, slow and fast |
| Column power | 29.0 uW | at most 40 uW | extracted pixel | `column`, typical |
| Kept reads off the settled column, resets swept from 1 us before to 0.4 us after the hold edge | 0 (7 or 8 repeats) | 0 (project row) | extracted pixel | `column_guard`, typical, slow and fast |
| Clean trains, resets at 10 pA and rows read, long run | 16, 2 and 16 | 16, 2 and 16 | extracted pixel | `column_long`, typical |
| Charge per reset at 1 nA, VSTI 1.5 V | 573,900 to 640,000 e- | at least 250,000 e- | extracted pixel | `pixel_1n`, every corner, 0 and 70 C |
| Pixel power at 1 nA | 21.0 nW | at most 40 nW | extracted pixel | `pixel_1n`, typical |
| Pixel power at 1 nA, 70 C, VSTI 1.8 V | 46.8 nW (missed) | at most 40 nW (project row) | extracted pixel | `pixel_1n`, fast |
| Reset dead time at 10 nA | 153 to 174 ns | at most 200 ns | extracted pixel | `pixel_10n`, fast, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA | 184 to 219 ns (missed at VSTI 1.5 V) | at most 200 ns | extracted pixel | `pixel_10n`, typical, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA | 216 to 290 ns (missed) | at most 200 ns | extracted pixel | `pixel_10n`, slow, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Read spread of the 20-reset total, eight read phases | 2,292 to 6,820 e- (missed) | at most 2,000 e- (project row) | extracted pixel | `pixel_read`, every corner |
| Read spread of the 20-reset total, eight read phases | 1,122 e-, 1,749 e- and 2,535 e- (missed at fast) | at most 2,000 e- (project row) | schematic pixel | `pixel_read`, typical, slow and fast (runs made while the follower was sized) |
| Column load current | 0.81 to 1.24 uA | 0.65 to 1.35 uA | extracted reference and load | `bias`, every corner, 0 and 70 C |
| Column load current, 20 mismatch samples | 0.95 to 1.01 uA, sigma 0.016 uA | 0.65 to 1.35 uA (project row) | extracted reference and load | `bias`, typical |
| Reference start-up from zero current | 1.3 to 4.2 us | at most 50 us | extracted reference and load | `bias_startup`, every corner, 0 and 70 C |
| Column settling to 2 mV from row select | 1.14 us at 0 C, 1.24 us at 70 C | at most 2 us | extracted pixel | `readout`, slow |
| Follower phase margin into 2 pF | 88.4 degrees or more | at least 60 degrees | schematic follower, extracted reference | `ota_loop`, every corner, 0 and 70 C |
| Swing mismatch, 20 samples | sigma 4.5 mV | at most 15 mV (stretch) | extracted pixel | `pixel_swing`, typical |

Unless a row says otherwise, the figures come from the CI run of the committed design (`.ci/run`
in a fresh clone), which ended with `signoff/bias_core.toml`, `signoff/mirror_bank.toml` and
`signoff/pixel_strip.toml` at SIGNOFF PASS and `signoff/column.toml` at SIGNOFF OPEN in 1,086 s on
8 cores. The read spread at typical was 2,309 e- in that run, where one of its nine phases had to
run at 20 ns steps, and 1,714 e- in an earlier run with every phase at 20 ns.

Every pixel bench loads the reset output RST with 50 fF of wire and one standard-cell input. On
the extracted pixel the RST pulse is 0.57 to 0.96 us wide (`column`, every corner). In the short,
guard and long runs every reset on PD matched exactly one pulse on RST.

The drawn blocks pass DRC with zero errors and match in LVS (`signoff run` on
`signoff/bias_core.toml`, `signoff/mirror_bank.toml` and `signoff/pixel_strip.toml`). Three
pixel strips placed side by side at 15 um were clean in the kit's DRC decks too (hand run).

| Block | Size | Wiring | Picture |
|---|---|---|---|
| bias_core | 239 um by 79 um | 1,096 fF | `doc/layout_bias_core.png` |
| mirror_bank | 11 um by 51 um | 69 fF | `doc/layout_mirror_bank.png` |
| pixel | 15 um by 20 um | 49.3 fF | `doc/layout_pixel_strip.png` (four pixels) |

The long run (`column_long`, typical) takes steps of up to 2 us, paced with breakpoints around
every predicted reset and over the frame. In CI it spent 686.5 s in ngspice's analysis for 69,570
accepted steps, against an aim of 10 minutes, within its bench limit of 15 minutes. CI runs every
configuration but the column's at a lower priority, and the column's other long benches lower
their own, so that the long run keeps a core. Every run prints its accepted time steps beside its analysis time. Corner crossings are
recorded in `doc/crossings.rst`. What is not met or not built yet is listed, with its reason, in
`signoff/pending`.

## Getting started

The project needs the tools of the chip machine image on its PATH: ngspice with d_cosim,
xschem, Magic, KLayout, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Python packages are pinned in `requirements.txt` and installed into
`build/venv` by the Makefile.

Run the main job, the short whole-column run at the typical corner, which prints each pixel's
resets and each row's read:

    make column

Run the tests:

    make test

`make review` repeats the design review's own runs, and `make crossings` the corner crossings
outside CI (`make -k crossings` runs every one of them and reports each failure).
`signoff run signoff/column.toml` judges every row of the specification at every corner. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`. CI (`.ci/run`) builds everything, runs the tests and then
`signoff run` on each configuration.

## Layout of the repository

| Folder | Content |
|---|---|
| `xschem/` | leaf cells: pixel, bias_core, mirror_bank, sample_hold, ota_follower, level_shifter |
| `spice/column.spice` | the column: sixteen pixels, the readout and bias blocks, estimated wire loads |
| `rtl/readout_seq.sv` | the row and hold sequencer |
| `benches/` | ngspice decks, one for each figure, and the whole-column bench driver |
| `measure/` | reset-train and read measurements on ngspice raw files |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `layout/` | Magic scripts of the drawn blocks: bias_core, mirror_bank, the pixel and a four-pixel strip |
| `doc/` | the design review table, the design notes, the corner crossings and pictures of the layouts |
