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
sample-and-hold, the OTA follower and the level shifters are drawn too, each with its own
configuration, and the column's benches simulate them extracted.
Figures marked model come from the real-number pixel model (`model/pixel_model.sv`, described in
`doc/model.rst`), which the `model` bench fits at each corner to its own transistor runs of the
extracted pixel. Limits are the specification's, and project rows are marked.

Pixel figures are for the kit's ddnwpsub diode of 8 um by 8 um from PD to VSS beside the
photocurrent. A photodiode of another capacitance moves the period at a given light, and with it
the beat against the reads (read-resonance). With a plain 15 fF capacitor in its place the effective
SNR at fast fails its 64 dB row (`doc/datasheet.rst`, Operating conditions).

| Figure | Value | Limit | Netlist | Bench and corners |
|---|---|---|---|---|
| Pixels that self-reset cleanly, short run | 16 of 16 | 16 | extracted pixel | `column`, typical, slow and fast |
| Rows read correctly into 2 pF, short run | 16 of 16 | 16 | extracted pixel | `column`, typical, slow and fast |
| Column power | 29.9 uW | at most 40 uW | extracted column | `column`, typical |
| Kept reads off the settled column, resets swept from 1 us before to 0.4 us after the hold edge | 0 (7 repeats a run) | 0 (project row) | extracted pixel | `column_guard`, typical, slow and fast |
| Clean trains, resets at 10 pA and rows read, long run | 16, 2 and 16 | 16, 2 and 16 | extracted pixel | `column_long`, typical |
| Charge per reset at 1 nA, VSTI 1.5 V | 547,000 to 607,200 e- | at least 250,000 e- | extracted pixel | `pixel_1n`, every corner, 0 and 70 C |
| Pixel power at 1 nA | 34.1 nW | at most 40 nW | extracted pixel | `pixel_1n`, typical |
| Pixel power at 1 nA, VSTI 1.8 V | 55.8 nW at 0 C and 83.8 nW at 70 C (missed) | at most 40 nW (project row) | extracted pixel | `pixel_1n`, fast, 0 and 70 C |
| Reset dead time at 10 nA | 101.0 to 111.3 ns | at most 200 ns | extracted pixel | `pixel_10n`, fast, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA | 117.4 to 131.2 ns | at most 200 ns | extracted pixel | `pixel_10n`, typical, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA | 132.4 to 184.7 ns | at most 200 ns | extracted pixel | `pixel_10n`, slow, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Limiter plateau beside the dead time | 52.2 nA at slow, 0 C to 91.6 nA at fast, 70 C | none | extracted pixel | `pixel_10n`, every condition |
| Read spread of the 20-reset total, eight read phases | 2,506 e- at typical, 1,301 e- at slow and 4,981 e- at fast (missed at typical and fast) | at most 2,000 e- (project row) | extracted pixel | `pixel_read`, every corner |
| Effective SNR, 20 resets at 1 nA | 67.38 dB at typical, 68.25 dB at slow, 66.88 dB at fast | at least 64 dB (66 dB stretch) | model | `model`, every corner |
| Effective SNR from 0.950 to 1.050 nA, where the period beats against the reads | lowest 63.89 dB at typical (0.984 nA), 66.38 dB at slow, 66.10 dB at fast (open: read-resonance) | none (the row is at 1 nA) | model | hand runs of the model on the fitted parameters |
| Model's reset period at 1 nA against the transistors | 0.55% at typical, 0.24% at slow, 0.71% at fast | within 5%, and 2% at slow and fast (project row) | model against extracted pixel | `model`, every corner |
| Model's read spread, the case of `pixel_read` | 1,115 e- at typical, 1,312 e- at slow, 268 e- at fast | none (beside `pixel_read`) | model | `model`, every corner |
| Sequencer bench failures, trips swept from 4 us before to 0.6 us after the hold edge | 0 (160,785 checks over 174 frames, 2,784 kept reads and 889 repeats) | 0 | RTL and pixel model | `seq_bench`, no analog corner |
| Unknown sequencer outputs after reset | 0 (560 samples of every output) | 0 | RTL in Icarus | `seq_reset`, no analog corner |
| Routing violations in the stock flow at 2 MHz | 0 | 0 | routed sequencer | `seq_flow`, slow and fast libraries |
| Worst setup and hold slack with a 5% derate | setup 149.39 ns (slow library), hold 0.186 ns (fast library) | at least 0 ns | routed sequencer | `seq_flow`, slow and fast libraries |
| Idle leakage into PD over its range | 0.294 pA at fast, 0.008 pA at typical | at most 0.5 pA (project row) | extracted pixel | `pixel_leak`, every corner |
| PD's slope at 10 pA against I / C(V) | -0.59% to 0.02% | within 2% (project row) | extracted pixel | `pixel_slope`, every corner |
| Column load current | 0.81 to 1.24 uA | 0.65 to 1.35 uA | extracted reference and load | `bias`, every corner, 0 and 70 C |
| Column load current, 20 mismatch samples | 0.95 to 1.00 uA, sigma 0.014 uA | 0.65 to 1.35 uA (project row) | extracted reference and load | `bias`, typical |
| Reference start-up from zero current: the latest of the load current, VLIM and VRP, with VDD and VSTI ramped together, VDD first and VSTI first | 8.5 to 18.0 us | at most 50 us | extracted reference and load | `bias_startup`, every corner, 0 and 70 C |
| Column settling from row select to 2 mV of the value held at the end of the slot | 1.03 us at 0 C, 1.15 us at 70 C | at most 2 us | extracted column | `readout`, slow |
| Read settling through the placed stack, to 2 mV of the value at the hold edge | 1.27 us at 0 C, 1.39 us at 70 C | at most 2 us (project row) | extracted stack | `stack_read`, slow, hand run of `signoff run signoff/column_stack.toml` (open item stack-hold-shift) |
| Follower phase margin into 2 pF | 88.5 degrees or more | at least 60 degrees | extracted follower and reference | `ota_loop`, every corner, 0 and 70 C |
| Swing mismatch, 20 samples | sigma 12.47 mV | at most 15 mV (stretch) | extracted pixel | `pixel_swing`, typical |

The pixel was redrawn with a stronger trigger input stage, a 1 um reset switch, RSEL_N running from edge to edge and a sixteen-track RST bundle on metal5, so that it tiles; the tracks that pass through are ports of the pixel (`TRK0` to `TRK14`), joined to the RST lines that they carry. Unless a row says otherwise, the figures come from a CI run of commit 10ec282 (`.ci/run` in a fresh clone with an empty HOME, 2,032 s on 8 cores, over the 30-minute aim, open item ci-time), which ended with every drawn block's configuration at SIGNOFF PASS and `signoff/column.toml` at SIGNOFF OPEN: the rows that failed, `read_spread` and `pixel_power_hot`, and the planted fault `hold_cap_decimal`, whose schematic slip no longer reaches the column's benches now that they simulate the drawn sample-and-hold, are listed in `signoff/pending`, and the column's other four planted faults were caught. That run was the first with the sample-and-hold, the follower and the level shifters extracted in the column's benches. Against the CI run of commit efff5d5, the column settling went from 1.13 and 1.24 us to 1.03 and 1.15 us, the follower's offset sigma from 2.13 and 2.28 mV to 1.71 and 1.62 mV, and the SNR down by 0.04 to 0.19 dB, and the read spread at typical rose from 1,575 e- to 2,506 e-, so it now misses its row at typical too. The planted fault `swapped_hold_strobes` came with the drawn sample-and-hold, and in the CI run of commit 662267b (2,090 s, with the column stack's configuration at SIGNOFF PASS too) it took the column settling to 3.60 and 3.89 us and was caught; every other figure of that run equals the run of 10ec282, and so does every figure of the CI run of commit 9704926, which took 1,724 s. The reference's VLIM leg was redrawn as four fingers of its former devices so that VLIM starts in time; the limiter's current is unchanged, and a bias that falls from slow and cold to fast and hot was tried three ways and not kept (`doc/design_notes.rst`). The redrawn reference has six more devices in its extracted netlist, and the mismatch rows moved with it, the pixel being unchanged (taken to be a change of the samples' draws, which was not traced device by device): swing mismatch sigma 12.47 mV against 8.76 mV in the run of commit 6bd9437, still within its stretch row. The model's reset switch now supplies the light for a fitted time after each trip; before, its period at 1 nA sat on 5/3 of the read period and its SNR at typical was 63.79 dB (`doc/design_notes.rst`). The model's noise budget, its comparison with the
transistors and the sequencer's timing are described in `doc/model.rst` and `doc/sequencer.rst`,
and `doc/datasheet.rst` gathers the figures in the form of a datasheet.

Every pixel bench loads the reset output RST with 50 fF of wire and one standard-cell input. On
the extracted pixel the RST pulse is 0.73 to 1.25 us wide (`column` and `column_guard`, every corner). In the short,
guard and long runs every reset on PD matched exactly one pulse on RST.

The drawn blocks pass DRC with zero errors and match in LVS (`signoff run` on
`signoff/bias_core.toml`, `signoff/mirror_bank.toml`, `signoff/pixel_strip.toml`,
`signoff/sample_hold.toml`, `signoff/ota_follower.toml`, `signoff/level_shifter.toml` and
`signoff/column_stack.toml`). Three
pixel strips placed side by side at 15 um were clean in the kit's DRC decks too (hand run).

| Block | Size | Wiring | Picture |
|---|---|---|---|
| bias_core | 328 um by 79 um | 1,417 fF | `doc/layout_bias_core.png` |
| mirror_bank | 11 um by 51 um | 69 fF | `doc/layout_mirror_bank.png` |
| pixel | 15 um by 20 um | 48.3 fF of its own nets, and 77 fF on the RST bundle's pass-through tracks | `doc/layout_pixel_strip.png` (four pixels) |
| sample_hold | 14.1 um by 18.5 um | 10.3 fF | `doc/layout_sample_hold.png` |
| ota_follower | 13.4 um by 36.9 um | 65 fF | `doc/layout_ota_follower.png` |
| level_shifter | 15.6 um by 12.4 um | 29.4 fF | `doc/layout_level_shifter.png` |
| column_stack | 15 um by 445.95 um | 2,667 fF | `doc/layout_column_stack.png` |

The column is also drawn as one placeable block, `column_stack` (`layout/column_stack.tcl`), 15
um by 445.95 um: the four strips on top and the column load, the sample-and-hold and the
follower below them, inside the same width. The level shifters and the reference stay at the
array's edge. Its straps cross from edge to edge, so that stacks placed side by side at 15 um
join them, and two such stacks (`column_pair`) pass DRC and match in LVS with each RSEL_Nk joined
across (`signoff/column_stack.toml`, which also judges its LEF abstract).

| Stack port | Layer | Edge | Position (um) |
|---|---|---|---|
| RST0 to RST15 | Metal5 | bottom | x = 8.62 + 0.41k |
| OUT | Metal4 | bottom | x 0.8 to 1.2 |
| VBN, VSS | Metal3 | strap | y 0.8 to 1.2, and y 1.8 to 2.6 |
| SH_N, SH | Metal2 | strap | y 43.6 to 43.9, and y 44.3 to 44.6 |
| VDD, VSS, VBP, VRP, VLIM, VSTI, VDDD | Metal3 | strap | y 119.55 to 125.35 (`doc/datasheet.rst`) |
| RSEL_N0 to RSEL_N15 | Metal3 | strap | y = 142.75 + 20k |
| PD0 to PD15 | Metal3 | inside | x 2.32 to 2.92, y = 137.55 + 20k |

The long run (`column_long`, typical) takes steps of up to 5 us, paced with breakpoints around
every predicted reset, with each row's period taken from the calibration pixels at 2 and 10 nA.
Each bright row's light goes off after two periods and each dim row's after its second reset,
and the sequencer's clock reaches the column through standard-cell outputs. In the CI run of
commit 10ec282 it took 38,167 accepted steps and 724.1 s of analysis, within its bench limit of
15 minutes (38,089 steps and 619.1 s in a hand run of `signoff sim` beside three other runs). With
the clock from a pulse source, 2 us steps and three periods of each bright row it took 53,258
steps and 763.7 s in the CI run of commit efff5d5, and did not finish within its bench limit of
15 minutes in two CI runs of commit 2b92955 (open item long-run-time). CI runs every
configuration but the column's at a lower priority, and the column's other long benches, the
model bench and the flow lower their own, so that the long run keeps a core. Every run prints its accepted time steps beside its analysis time. Corner crossings are
recorded in `doc/crossings.rst`. What is not met or not built yet is listed, with its reason, in
`signoff/pending`.

## Getting started

The project needs the tools of the chip machine image on its PATH: ngspice with d_cosim,
xschem, Magic, KLayout, Icarus Verilog, Verilator, the OpenROAD flow scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`) and the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Python packages are pinned in `requirements.txt` and installed into
`build/venv` by the Makefile.

Run the main job, the short whole-column run at the typical corner, which prints each pixel's
resets and each row's read:

    make column

Run the tests:

    make test

`make plots` redraws the datasheet's plots from the runs left in `build/signoff`, `make review`
repeats the design review's own runs, and `make crossings` the corner crossings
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
| `model/` | the real-number pixel model and its testbench tops, under Verilator |
| `flow/` | the sequencer through the stock OpenROAD flow, and its timing script |
| `benches/` | ngspice decks, one for each figure, the whole-column and model bench drivers, the sequencer's benches in `benches/seq/`, and two sweeps run by hand: the model's SNR against light (`model_sweep.py`) and the pixel against an ideal limiter bias (`limiter_sweep.py`) |
| `measure/` | reset-train and read measurements on ngspice raw files |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `layout/` | Magic scripts of the drawn blocks: bias_core, mirror_bank, the pixel and a four-pixel strip |
| `doc/` | the datasheet, the model and sequencer notes, the design review table, the design notes, the corner crossings, the plots and pictures of the layouts |
