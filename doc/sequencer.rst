Readout sequencer
=================

``rtl/readout_seq.sv`` selects the sixteen rows in turn, drives the hold switch and guards each
read against a pixel reset. A frame starts on the first rising clock edge with START high while
the sequencer is idle. Each read takes a slot of eight clocks (4 us at 2 MHz). The row is selected
for six clocks and the switch tracks for the first five, so the held sample is taken 2.5 us after
the select edge, while the row is still selected. The counter outside the IP latches the row's
reset count on the same hold edge.

While the window is open, a reset pulse on the selected row's PIXRST clears a catch flop through
its asynchronous reset, because a pulse can be shorter than a clock period. The window runs from
the select edge to the falling clock edge 250 ns after the hold edge. We need that extra half
period because the RST inverter brings a trip to PIXRST later than the reset disturbs the column
line, and the hold switch opens some 10 ns after the digital edge. The catch is registered at
3.0 us and decides VALID at 3.5 us. A rejected read leaves VALID low and the same row is read
again in the next slot.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``CLK``
     - in
     - 2 MHz clock
   * - ``RST_N``
     - in
     - asynchronous reset, active low
   * - ``START``
     - in
     - starts a frame when sampled high while idle
   * - ``PIXRST[15:0]``
     - in
     - reset outputs of the pixels (RST0 to RST15), asynchronous
   * - ``SEL[15:0]``
     - out
     - row select, one-hot, to the level shifters
   * - ``SH``
     - out
     - hold switch tracks while high
   * - ``ROW[3:0]``
     - out
     - index of the row being read
   * - ``VALID``
     - out
     - the held sample and the latched count of this slot are kept
   * - ``DONE``
     - out
     - high from the end of the last read until the next frame starts

Slot timing
-----------

Times are from the select edge of a slot (the rising clock edge that starts it).

.. list-table::
   :header-rows: 1

   * - Time
     - Clock edge
     - Event
   * - 0
     - rising
     - SEL of the row and SH rise, the catch flop is set, the window opens
   * - 2.5 us
     - rising
     - SH falls (hold edge), the counter latches the count
   * - 2.75 us
     - falling
     - the window closes
   * - 3.0 us
     - rising
     - SEL falls, the catch is registered
   * - 3.5 us
     - rising
     - VALID rises if no reset was caught
   * - 4.0 us
     - rising
     - VALID falls, the next slot starts (same row after a rejected read)

Rows are selected break-before-make with a gap of 1 us. A frame takes 64 us plus 4 us for each
repeated read, and DONE rises at its end.

Bench
-----

``benches/seq/seq_bench.sv`` runs the sequencer with sixteen instances of ``model/pixel_model.sv``
under Verilator, with the typical parameter file and the model's noise off
(``signoff sim signoff/column.toml seq_bench --corner typical``). The bench adds what the column
puts around the sequencer: PIXRST follows the model's reset 20 ns late, the held sample is the
model's follower source 10 ns after the digital hold edge, and a reset counter for each pixel
counts PIXRST and latches on the falling edge of SH.

The bench places the trips on purpose. It stops each pixel just above its trip by turning its
light off and lets it go so that it trips at a chosen instant. In every frame half of the rows
are swept, with trips from 4.0 us before to 0.6 us after their hold edge in steps of 10 ns, three
passes offset by a third of a step. The other half trip at a spread of points on their ramp so
that their reads are clean. The light of each pixel is set in a warm-up so that its ramp lasts
12 to 27 us. The sweep checks the trips that actually happened, and neighbouring trips may not lie
more than 20 ns apart.

Every slot is checked for the following:

* one row at most is selected, ROW names it, and it is selected for 3.0 us;
* a new row is selected only after the last was released, at least 1 us before;
* SH rises with the select edge and falls 2.5 us after it, and is never high without a row;
* slots follow each other every 4 us, rows in order from 0, the same row after a rejected read
  and the next after a kept one;
* VALID is high from 3.5 to 4.0 us of a kept read only, and low after a rejected one;
* the guard: a pulse on the row's PIXRST between the select edge and 2.75 us rejects the read,
  and one outside it does not (a pulse within 1 ns of an edge of the window may go either way
  and is counted as ``window_edge_reads``);
* DONE rises 64 us plus 4 us a repeat after the frame starts, only after row 15 is kept;
* every kept read is consistent on charge.

For the last check, the count latched on the hold edge names the reset after which the sample was
taken. The bench integrates each pixel's photocurrent, so it knows the charge collected from the
end of that reset's pulse, when the model's reset switch lets PD fall, to the moment the switch
opens. The sample is turned into charge through a law
that the bench builds from clean kept reads (no trip from 4.5 us before to 1 us after the hold)
of all pixels. A kept read must agree with that charge within 15,000 e-. This is about 2% of the
charge a ramp collects, and well below the pairing errors that the guard is there for. With the
window closed at the digital hold edge, a trip 1.9 ns before the hold edge gives a kept read
69,100 e- off. The model's own read disturbance sets the floor. Its source couples into PD while
it is pulled up during a read, and a read soon after a reset is off by up to 10,900 e-. Note that
the model publishes its source at least every 10 ns, so a sample can be up to 10 ns old.

A run prints ``failures`` and the counts below. A run that makes no check stops with an error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - ``failures``
     - 0
     - failed checks
   * - ``frames``
     - 174
     - frames read
   * - ``reads``
     - 3,673
     - slots read
   * - ``kept_reads``
     - 2,784
     - reads with VALID
   * - ``repeats``
     - 889
     - rejected reads, each read again
   * - ``clean_reads``
     - 1,990
     - reads that build the law
   * - ``phases_swept``
     - 1,378
     - swept trips inside the sweep range
   * - ``widest_phase_gap_ns``
     - 16
     - largest gap between neighbouring swept trips
   * - ``worst_clean_error_e``
     - 6,487
     - worst charge error of a clean read
   * - ``worst_kept_error_e``
     - 10,847
     - worst charge error of any kept read

The planted fault ``tests/faults/guard_closes_at_hold.patch`` closes the window at the digital
hold edge. The bench then reports 81 failures, guard misses and kept reads up to 90,008 e- off
(hand run of ``signoff sim`` on a copy with the patch, typical fit of the redrawn pixel).

Reset test
----------

``benches/seq/seq_reset.sv`` runs in Icarus. It holds RST_N low with the clock and the other
inputs first unknown and then toggling, and then asserts RST_N at points inside running frames
with the inputs going unknown. Every output bit is sampled after each change and must be 0 or 1.
It prints ``unknown_outputs`` (0 of 560 samples of 24 bits).

Synthesis and timing
--------------------

``flow/seq_flow.py`` takes the RTL through the stock OpenROAD flow on the kit's standard cells,
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries as corners, a 2 MHz clock and a
5% derate (``flow/readout_seq.sdc``). Inputs and outputs are constrained at 20% of the period.
PIXRST has no relation to the clock and is a false path, because it reaches the catch flop only
while the window is open and the catch is sampled 250 ns after it closes. After the flow, OpenSTA
reads the routed netlist with its extracted parasitics and reports the worst slack at each
library corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
   * - routing violations after detailed route
     - 0
     -
   * - worst setup slack
     - 149.39 ns
     - slow (recovery of RST_N, with its 100 ns input delay, at the falling edge)
   * - worst hold slack
     - 0.186 ns
     - fast (SEL[7] holding its own value)
   * - synthesised cell area
     - 2,797 um2
     -
