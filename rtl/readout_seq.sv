// Row and hold sequencer for the 16-pixel column.
// A frame starts on the first clock edge with START high while idle and reads rows 0 to 15 in
// order, one 8-clock slot a row. Each row is selected for 6 clocks and the hold switch tracks for
// the first 5, so the sample is taken before the row is released and rows never overlap. Outputs
// are registered, since they drive level shifters that would pass any decode glitch to the pixels.
`timescale 1ns / 1ps

module readout_seq #(
    parameter int ROWS   = 16,
    parameter int SLOT   = 8,
    parameter int SELECT = 6,
    parameter int TRACK  = 5
) (
    input  logic            CLK,
    input  logic            RST_N,
    input  logic            START,
    output logic [ROWS-1:0] SEL,
    output logic            SH,
    output logic [3:0]      ROW,
    output logic            VALID,
    output logic            DONE
);

  logic       busy;
  logic [2:0] phase;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      busy  <= 1'b0;
      phase <= '0;
      ROW   <= '0;
      SEL   <= '0;
      SH    <= 1'b0;
      VALID <= 1'b0;
      DONE  <= 1'b0;
    end else if (!busy) begin
      if (START) begin
        busy  <= 1'b1;
        phase <= '0;
        ROW   <= '0;
        SEL   <= ROWS'(1);
        SH    <= 1'b1;
        VALID <= 1'b0;
        DONE  <= 1'b0;
      end
    end else if (phase == 3'(SLOT - 1)) begin
      phase <= '0;
      VALID <= 1'b0;
      if (ROW == 4'(ROWS - 1)) begin
        busy <= 1'b0;
        DONE <= 1'b1;
      end else begin
        ROW <= ROW + 4'd1;
        SEL <= ROWS'(1) << (ROW + 4'd1);
        SH  <= 1'b1;
      end
    end else begin
      phase <= phase + 3'd1;
      if (phase == 3'(TRACK - 1)) begin
        SH    <= 1'b0;
        VALID <= 1'b1;
      end
      if (phase == 3'(SELECT - 1)) SEL <= '0;
    end
  end

endmodule
