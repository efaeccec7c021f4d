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

Every figure below is from the schematic netlists (no block is drawn yet), made by the CI run of
`signoff run signoff/column.toml` on commit fac39ac, on the bench named; CI takes the worst over the
corners listed. The real-number model does not exist yet, so no figure comes from it. Limits are
the specification's.

| Figure | Value | Limit | Bench and corners |
|---|---|---|---|
| Pixels that self-reset cleanly, short run | 16 of 16 | 16 | `column`, typical, slow and fast |
| Rows read correctly into 2 pF, short run | 16 of 16 | 16 | `column`, typical, slow and fast |
| Column power | 28.9 uW | at most 40 uW | `column`, typical |
| Clean trains, long run | 16 of 16 | 16 | `column_long`, typical |
| Resets of the 10 pA pixel, long run | 2, 10.02 ms apart | at least 2 | `column_long`, typical |
| Rows read correctly, long run | 16 of 16 | 16 | `column_long`, typical |
| Charge per reset at 1 nA, VSTI 1.5 V | 471,000 to 591,000 e- | at least 250,000 e- | `pixel_1n`, every corner, 0 and 70 C |
| Pixel power at 1 nA | 24.2 nW | at most 40 nW | `pixel_1n`, typical |
| Reset dead time at 10 nA | 122 to 183 ns | at most 200 ns | `pixel_10n`, typical and fast, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Reset dead time at 10 nA | 153 to 260 ns (missed at VSTI 1.5 V) | at most 200 ns | `pixel_10n`, slow, 0 and 70 C, VSTI 1.5 and 1.8 V |
| Column load current | 0.82 to 1.24 uA | 0.65 to 1.35 uA | `bias`, every corner, 0 and 70 C |
| Reference start-up from zero current | 1.7 to 5.1 us | at most 50 us | `bias_startup`, every corner, 0 and 70 C |
| Column settling to 2 mV from row select | 1.09 us at 0 C, 1.18 us at 70 C | at most 2 us | `readout`, slow |
| Follower phase margin into 2 pF | 88.4 degrees | at least 60 degrees | `ota_loop`, every corner, 0 and 70 C |

Figures that the review of the plan asked for, from `signoff sim` on the bench named (`make review`):

| Figure | Value | Target | Bench and corner |
|---|---|---|---|
| Idle leakage into PD (pixel alone) | 0.44 pA | below 0.5 pA | `pixel_leak`, fast (70 C) |
| PD slope at 10 pA against I / C(V) | 0.12% | within 2% | `pixel_slope`, typical |
| I R / Vt of the reference | 2.14 to 2.16 | about 2.08 | `bias`, every corner, 0 and 70 C |
| Trip-point noise, white part, per reset | 0.23 mV rms | at most 0.5 mV | `trip_noise`, typical, estimate from .noise |
| Trip-point noise below 350 Hz | 0.054 mV rms | at most 0.15 mV | `trip_noise`, typical, estimate from .noise |
| Crowbar current at 1 nA | 12.5 nA | at most 6 nA | `pixel_1n`, typical |
| Crowbar current at 1 nA, fast, 70 C, VSTI 1.8 V | 24.1 nA (pixel power 46.9 nW) | at most 6 nA | `pixel_1n`, fast, a crossing run (`make crossings`) |

In that CI run the long run (`column_long`, typical) stopped at a reset with steps of up to 50 ns after about 5 minutes and reran with steps of up to 20 ns, which spent 2,702 s in ngspice's analysis on one thread; its bench limit is 75 minutes. The whole CI run took 3,072 s on 8 cores, against an aim of 30 minutes. The short run spends about 2 minutes at typical and 4 at slow. What is not met
or not built yet is listed, with its reason, in `signoff/pending`.

## Getting started

The project needs the tools of the chip machine image on its PATH: ngspice with d_cosim,
xschem, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Python packages are pinned in `requirements.txt` and installed into
`build/venv` by the Makefile.

Run the main job, the short whole-column run at the typical corner, which prints each pixel's
resets and each row's read:

    make column

Run the tests:

    make test

`make review` repeats the review's runs above, and `make crossings` the crossing runs outside CI.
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
| `doc/` | the design review table and the design notes |
