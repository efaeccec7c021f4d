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
holds them simulates their extracted netlists. The pixel is drawn too, but at 15 um by 43 um
instead of the column's 15 um by 20 um pitch, so the column's benches keep the pixel's schematic and
`signoff/pixel_strip.toml` judges the drawn pixel on the same benches. The real-number model does not
exist yet, so no figure comes from it. Limits are the specification's, and project rows are marked.

| Figure | Value | Limit | Netlist | Bench and corners |
|---|---|---|---|---|
| Pixels that self-reset cleanly, short run | 16 of 16 | 16 | schematic pixel | `column`, typical, slow and fast |
| Rows read correctly into 2 pF, short run | 16 of 16 | 16 | schematic pixel | `column`, typical, slow and fast |
| Column power | 28.8 uW | at most 40 uW | schematic pixel | `column`, typical |
| Kept reads off the settled column, resets swept from 1 us before to 0.4 us after the hold edge | 0 (7 or 8 repeats) | 0 (project row) | schematic pixel | `column_guard`, typical, slow and fast |
| Clean trains, resets at 10 pA and rows read, long run | 16, 2 and 16 | 16, 2 and 16 | schematic pixel | `column_long`, typical (CI run) |
| Charge per reset at 1 nA, VSTI 1.5 V | 523,600 to 591,500 e- | at least 250,000 e- | schematic | `pixel_1n`, every corner, 0 and 70 C |
| Charge per reset at 1 nA, VSTI 1.5 V | 602,500 to 674,200 e- | at least 250,000 e- | extracted pixel | `pixel_1n` in `pixel_strip`, every corner |
| Pixel power at 1 nA | 21.1 nW | at most 40 nW | schematic | `pixel_1n`, typical |
| Pixel power at 1 nA | 22.6 nW | at most 40 nW | extracted pixel | `pixel_1n` in `pixel_strip`, typical |
| Pixel power at 1 nA, 70 C, VSTI 1.8 V | 46.1 nW (missed) | at most 40 nW (project row) | schematic | `pixel_1n`, fast |
| Pixel power at 1 nA, 70 C, VSTI 1.8 V | 50.7 nW (missed) | at most 40 nW (project row) | extracted pixel | `pixel_1n` in `pixel_strip`, fast |
| Reset dead time at 10 nA | 129 to 186 ns | at most 200 ns | schematic | `pixel_10n`, typical and fast, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA | 185 to 250 ns (missed at VSTI 1.5 V) | at most 200 ns | schematic | `pixel_10n`, slow, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA | 320 to 622 ns (missed) | at most 200 ns | extracted pixel | `pixel_10n` in `pixel_strip`, every corner |
| Read spread of the 20-reset total, eight read phases | 1,382 to 4,260 e- (missed at typical and fast) | at most 2,000 e- (project row) | schematic | `pixel_read`, every corner |
| Read spread of the 20-reset total, eight read phases | 1,391 to 5,314 e- (missed at slow and fast) | at most 2,000 e- (project row) | extracted pixel | `pixel_read` in `pixel_strip`, every corner |
| Column load current | 0.81 to 1.24 uA | 0.65 to 1.35 uA | extracted reference and load | `bias`, every corner, 0 and 70 C |
| Column load current, 20 mismatch samples | 0.95 to 1.01 uA, sigma 0.016 uA | 0.65 to 1.35 uA (project row) | extracted reference and load | `bias`, typical |
| Reference start-up from zero current | 1.3 to 4.2 us | at most 50 us | extracted reference and load | `bias_startup`, every corner, 0 and 70 C |
| Column settling to 2 mV from row select | 1.14 us at 0 C, 1.23 us at 70 C | at most 2 us | schematic pixel | `readout`, slow |
| Follower phase margin into 2 pF | 88.3 degrees or more | at least 60 degrees | schematic follower, extracted reference | `ota_loop`, every corner, 0 and 70 C |
| Swing mismatch, 20 samples | sigma 8.35 mV; in CI one sample stops in the photodiode model and the row is printed as not measured | at most 15 mV (stretch) | schematic | `pixel_swing`, typical |

Every pixel bench loads the reset output RST with 50 fF of wire and one standard-cell input. The
RST pulse is 470 to 640 ns wide on the schematic (`pixel_1n`, every corner) and about 1.5 us on
the extracted pixel. In the short and guard runs every reset on PD matched exactly one pulse on
RST.

The drawn blocks pass DRC with zero errors and match in LVS (`signoff run` on
`signoff/bias_core.toml`, `signoff/mirror_bank.toml` and `signoff/pixel_strip.toml`).

| Block | Size | Wiring | Picture |
|---|---|---|---|
| bias_core | 239 um by 79 um | 1,096 fF | `doc/layout_bias_core.png` |
| mirror_bank | 11 um by 51 um | 69 fF | `doc/layout_mirror_bank.png` |
| pixel | 15 um by 43 um | 131 fF | `doc/layout_pixel_strip.png` (four pixels) |

The long run (`column_long`, typical) spent about 1,580 s in ngspice's analysis with steps of at
most 50 ns in a run made while the sequencer's read guard was built, against an aim of 10
minutes, and its bench limit stays at 75 minutes. The short run spends about 3 to 6 minutes a
corner on an idle machine and up to twice that while CI runs every configuration side by side. Every run prints its accepted time steps beside its analysis time. Corner crossings are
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
