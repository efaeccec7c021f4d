// Row and hold sequencer for the 16-pixel column, with a guard against resets during a read.
// A frame starts on the first clock edge with START high while idle and reads rows 0 to 15, one
// 8-clock slot a read: the row is selected for 6 clocks and the hold switch tracks for the first 5.
// The selected row's reset output is caught asynchronously from the select edge to the falling
// clock edge after the hold edge, and a row whose pixel reset in that window is read again in the
// next slot. The reset counter outside this block latches the row's count on the hold edge, so
// VALID (high for the last clock of the slot) only says whether that held sample and count are kept.
`timescale 1ns / 1ps

module readout_seq #(
    parameter int ROWS   = 16,
    parameter int SLOT   = 8,
    parameter int SELECT = 6,
    parameter int TRACK  = 5,
    parameter int DECIDE = 7
) (
    input  logic            CLK,
    input  logic            RST_N,
    input  logic            START,
    input  logic [ROWS-1:0] PIXRST,
    output logic [ROWS-1:0] SEL,
    output logic            SH,
    output logic [3:0]      ROW,
    output logic            VALID,
    output logic            DONE
);

  logic       busy;
  logic [2:0] phase;
  logic       hold_late;
  logic       quiet;
  logic       quiet_sync;
  logic       again;
  logic       window;
  logic       hit;
  logic       quiet_clear_n;
  logic       last_row;
  logic       slot_end;

  // Capture window
  // SH falls on the hold edge, and a copy taken on the falling clock edge keeps the window open
  // for another half period, so a reset that starts as the switch is still opening is caught.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) hold_late <= 1'b0;
    else        hold_late <= SH;
  end

  assign window = SH | hold_late;

  // Reset catch
  // A reset pulse can be shorter than a clock period, so it clears the catch flop through its
  // asynchronous reset. A glitch here can only cost a repeated read.
  assign hit           = window & |(PIXRST & SEL);
  assign quiet_clear_n = RST_N & ~hit;

  assign last_row = ROW == 4'(ROWS - 1);
  assign slot_end = busy && phase == 3'(SLOT - 1);

  always_ff @(posedge CLK or negedge quiet_clear_n) begin
    if (!quiet_clear_n)                 quiet <= 1'b0;
    else if (!busy ? START : slot_end)  quiet <= 1'b1;
  end

  // Sequence
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      busy       <= 1'b0;
      phase      <= '0;
      ROW        <= '0;
      SEL        <= '0;
      SH         <= 1'b0;
      VALID      <= 1'b0;
      DONE       <= 1'b0;
      quiet_sync <= 1'b0;
      again      <= 1'b0;
    end else if (!busy) begin
      if (START) begin
        busy  <= 1'b1;
        phase <= '0;
        ROW   <= '0;
        SEL   <= ROWS'(1);
        SH    <= 1'b1;
        VALID <= 1'b0;
        DONE  <= 1'b0;
        again <= 1'b0;
      end
    end else if (slot_end) begin
      phase <= '0;
      VALID <= 1'b0;
      again <= 1'b0;
      if (again) begin
        SEL <= ROWS'(1) << ROW;
        SH  <= 1'b1;
      end else if (last_row) begin
        busy <= 1'b0;
        DONE <= 1'b1;
      end else begin
        ROW <= ROW + 4'd1;
        SEL <= ROWS'(1) << (ROW + 4'd1);
        SH  <= 1'b1;
      end
    end else begin
      phase <= phase + 3'd1;
      if (phase == 3'(TRACK - 1)) SH <= 1'b0;
      if (phase == 3'(SELECT - 1)) SEL <= '0;

      // The catch settles by the falling edge after the hold edge. It is registered twice, one
      // clock apart, before VALID and the repeat use it.
      if (phase == 3'(SELECT - 1)) quiet_sync <= quiet;
      if (phase == 3'(DECIDE - 1)) begin
        VALID <= quiet_sync;
        again <= ~quiet_sync;
      end
    end
  end

endmodule
