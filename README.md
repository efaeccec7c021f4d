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
the beat against the reads (the effective SNR from 0.950 to 1.050 nA below). With a plain 15 fF
capacitor in its place, on the pixel before its reset gate was timed, the read spread at fast took
the effective SNR there below its 64 dB row (`doc/datasheet.rst`, Operating conditions).

| Figure | Value | Limit | Netlist | Bench and corners |
|---|---|---|---|---|
| Pixels that self-reset cleanly, short run | 16 of 16 | 16 | extracted pixel | `column`, typical, slow and fast |
| Rows read correctly into 2 pF, short run | 16 of 16 | 16 | extracted pixel | `column`, typical, slow and fast |
| Column power | 30.0 uW | at most 40 uW | extracted column | `column`, typical |
| Kept reads off the settled column, resets swept from 1 us before to 0.4 us after the hold edge | 0 (7 repeats a run) | 0 (project row) | extracted pixel | `column_guard`, typical, slow and fast |
| Clean trains, resets at 10 pA and rows read, long run | 16, 2 and 16 | 16, 2 and 16 | extracted pixel | `column_long`, typical |
| Charge per reset at 1 nA, VSTI 1.5 V | 538,700 to 600,400 e- | at least 250,000 e- | extracted pixel | `pixel_1n`, every corner, 0 and 70 C |
| Pixel power at 1 nA | 37.0 nW | at most 40 nW | extracted pixel | `pixel_1n`, typical |
| Pixel power at 1 nA, VSTI 1.8 V | 60.8 nW at 0 C and 88.0 nW at 70 C (missed) | at most 40 nW (project row) | extracted pixel | `pixel_1n`, fast, 0 and 70 C |
| Reset dead time at 10 nA, the light lost per reset | 106.8 to 117.5 ns | at most 200 ns | extracted pixel | `pixel_10n`, fast, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA, the light lost per reset | 125.7 to 136.1 ns | at most 200 ns | extracted pixel | `pixel_10n`, typical, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA, the light lost per reset | 139.4 to 183.4 ns | at most 200 ns | extracted pixel | `pixel_10n`, slow, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Light lost after the trip, within the dead time | 10.2 to 16.2 ns | none | extracted pixel | `pixel_10n`, every condition |
| Limiter plateau beside the dead time | 52.2 nA at slow, 0 C to 91.6 nA at fast, 70 C | none | extracted pixel | `pixel_10n`, every condition |
| Read spread of the 20-reset total, eight read phases | 542 e- at typical, 314 e- at slow and 2,462 e- at fast (missed at fast) | at most 2,000 e- (project row) | extracted pixel | `pixel_read`, every corner |
| Effective SNR, 20 resets at 1 nA | 67.92 dB at typical, 69.20 dB at slow, 67.35 dB at fast | at least 64 dB (66 dB stretch) | model | `model`, every corner |
| Effective SNR from 0.950 to 1.050 nA, where the period beats against the reads | lowest 67.79 dB at typical (0.975 nA), 69.08 dB at slow, 66.93 dB at fast | none (the row is at 1 nA) | model | hand runs of `benches/model_sweep.py` on the parameters fitted in the CI run of commit f467117 |
| Model's reset period at 1 nA against the transistors | 0.56% at typical, 0.27% at slow, 0.73% at fast | within 5%, and 2% at slow and fast (project row) | model against extracted pixel | `model`, every corner |
| Model's read spread, the case of `pixel_read` | 705 e- at typical, 790 e- at slow, 1,221 e- at fast | none (beside `pixel_read`) | model | `model`, every corner |
| Sequencer bench failures, trips swept from 4 us before to 0.6 us after the hold edge | 0 (158,510 checks over 174 frames, 2,784 kept reads and 832 repeats) | 0 | RTL and pixel model | `seq_bench`, no analog corner |
| Unknown sequencer outputs after reset | 0 (560 samples of every output) | 0 | RTL in Icarus | `seq_reset`, no analog corner |
| Routing violations in the stock flow at 2 MHz | 0 | 0 | routed sequencer | `seq_flow`, slow and fast libraries |
| Worst setup and hold slack with a 5% derate | setup 149.39 ns (slow library), hold 0.186 ns (fast library) | at least 0 ns | routed sequencer | `seq_flow`, slow and fast libraries |
| Idle leakage into PD over its range | 0.294 pA at fast, 0.008 pA at typical | at most 0.5 pA (project row) | extracted pixel | `pixel_leak`, every corner |
| PD's slope at 10 pA against I / C(V) | -0.62% to 0.03% | within 2% (project row) | extracted pixel | `pixel_slope`, every corner |
| Column load current | 0.81 to 1.24 uA | 0.65 to 1.35 uA | extracted reference and load | `bias`, every corner, 0 and 70 C |
| Column load current, 20 mismatch samples | 0.95 to 1.00 uA, sigma 0.014 uA | 0.65 to 1.35 uA (project row) | extracted reference and load | `bias`, typical |
| Reference start-up from zero current: the latest of the load current, VLIM and VRP, with VDD and VSTI ramped together, VDD first and VSTI first | 8.5 to 18.0 us | at most 50 us | extracted reference and load | `bias_startup`, every corner, 0 and 70 C |
| Column settling from row select to 2 mV of the value held at the end of the slot | 1.03 us at 0 C, 1.15 us at 70 C | at most 2 us | extracted column | `readout`, slow |
| Read settling through the placed stack, to 2 mV of the value at the hold edge | 1.27 us at 0 C, 1.39 us at 70 C | at most 2 us (project row) | extracted stack | `stack_read`, slow, hand run of `signoff run signoff/column_stack.toml` (open item stack-hold-shift) |
| Follower phase margin into 2 pF | 88.5 degrees or more | at least 60 degrees | extracted follower and reference | `ota_loop`, every corner, 0 and 70 C |
| Swing mismatch, 20 samples | sigma 12.51 mV | at most 15 mV (stretch) | extracted pixel | `pixel_swing`, typical |

The pixel's reset gate is a timer: once the trigger trips, MNR pulls the node DLY low, two
inverters drive RST_N from it, and a 1 um by 1 um pMOS couples RST_N's edges back into DLY, so the
reset switch turns on and lets go of PD each in one edge. The dead time is the light lost per
reset: the trip delay from PD's crossing of the static threshold, plus the time after the trip for
which the switch supplies the light, taken from the periods at 5 and 10 nA once the deeper trip's
charge is taken out (`benches/pixel_10n.sp`). The pixel is 15 um by 20 um, with RSEL_N running from
edge to edge and a sixteen-track RST bundle on metal5, so that it tiles; the tracks that pass
through are ports of the pixel (`TRK0` to `TRK14`), joined to the RST lines that they carry. Unless
a row says otherwise, the figures come from the CI run of commit 20d39c4 (`.ci/run` in a fresh
clone with an empty HOME, 2,363 s on 8 cores, over the 30-minute aim, open item ci-time), which
ended with every drawn block's configuration at SIGNOFF PASS and `signoff/column.toml` at SIGNOFF
OPEN: the rows that failed, `read_spread` at fast and `pixel_power_hot`, and the planted faults
`hold_cap_decimal` and `narrow_reset_switch`, whose slips no longer reach their rows
(`doc/design_notes.rst`), are listed in `signoff/pending`, and the column's other five planted
faults were caught. The model's noise budget, its comparison with the transistors and the
sequencer's timing are described in `doc/model.rst` and `doc/sequencer.rst`, and
`doc/datasheet.rst` gathers the figures in the form of a datasheet.

Every pixel bench loads the reset output RST with 50 fF of wire and one standard-cell input. On the
extracted pixel the RST pulse is 0.75 to 1.14 us wide (`column` and `column_guard`, every corner).
In the short, guard and long runs every reset on PD matched exactly one pulse on RST.

The drawn blocks pass DRC with zero errors and match in LVS (`signoff run` on
`signoff/bias_core.toml`, `signoff/mirror_bank.toml`, `signoff/pixel_strip.toml`,
`signoff/sample_hold.toml`, `signoff/ota_follower.toml`, `signoff/level_shifter.toml` and
`signoff/column_stack.toml`). Three
pixel strips placed side by side at 15 um were clean in the kit's DRC decks too (hand run).

| Block | Size | Wiring | Picture |
|---|---|---|---|
| bias_core | 328 um by 79 um | 1,417 fF | `doc/layout_bias_core.png` |
| mirror_bank | 11 um by 51 um | 69 fF | `doc/layout_mirror_bank.png` |
| pixel | 15 um by 20 um | 47.5 fF of its own nets, and 77 fF on the RST bundle's pass-through tracks | `doc/layout_pixel_strip.png` (four pixels) |
| sample_hold | 14.1 um by 18.5 um | 10.3 fF | `doc/layout_sample_hold.png` |
| ota_follower | 13.4 um by 36.9 um | 65 fF | `doc/layout_ota_follower.png` |
| level_shifter | 15.6 um by 12.4 um | 29.4 fF | `doc/layout_level_shifter.png` |
| column_stack | 15 um by 445.95 um | 2,629 fF | `doc/layout_column_stack.png` |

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
Each bright row's light goes off after two periods and each dim row's after its second reset, and
the sequencer's clock reaches the column through standard-cell outputs. In the CI run of commit
20d39c4 it took 38,702 accepted steps and 676.1 s of analysis, within its bench limit of 15 minutes
(38,702 steps and 566.9 s in a hand run of `signoff sim` on a quiet machine); its margin depends on
the machine, and it did not finish within the limit in the CI run of commit f467117 (open item
long-run-time). The short and guard runs take steps of up to 20 ns, and a run that ngspice stops
with "timestep too small" is made again at 10 ns. CI runs every configuration but the column's at a
lower priority, and the column's other long benches, the model bench and the flow lower their own,
so that the long run keeps a core. Every run prints its accepted time steps beside its analysis
time. Corner crossings are recorded in `doc/crossings.rst`. What is not met or not built yet is
listed, with its reason, in `signoff/pending`.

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
