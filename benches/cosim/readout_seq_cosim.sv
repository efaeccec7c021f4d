// Scalar ports for ngspice's d_cosim, which maps bits in declaration order
`timescale 1ns / 1ps

module readout_seq_cosim (
    input  logic CLK, RST_N, START,
    input  logic PIXRST0, PIXRST1, PIXRST2, PIXRST3, PIXRST4, PIXRST5, PIXRST6, PIXRST7,
    input  logic PIXRST8, PIXRST9, PIXRST10, PIXRST11, PIXRST12, PIXRST13, PIXRST14, PIXRST15,
    output logic SEL0, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7,
    output logic SEL8, SEL9, SEL10, SEL11, SEL12, SEL13, SEL14, SEL15,
    output logic SH, VALID, DONE
);

  logic [15:0] sel;
  logic [3:0]  row;
  logic        clock = 1'b0;
  realtime     last_rise = -1.0e9, last_fall = -1.0e9;

  // Clock as the sequencer sees it
  // After a rejected time step ngspice can hand CLK over twice at one instant (seen at fast as a
  // posedge, negedge and posedge at 41.751 us), which would advance the sequencer by two clocks.
  // An edge within 100 ns of the last one is therefore dropped. Nothing on chip does this.
  always @(posedge CLK)
    if ($realtime - last_rise > 100.0 && $realtime - last_fall > 100.0) begin
      clock     <= 1'b1;
      last_rise = $realtime;
    end
  always @(negedge CLK)
    if ($realtime - last_rise > 100.0 && $realtime - last_fall > 100.0) begin
      clock     <= 1'b0;
      last_fall = $realtime;
    end

  readout_seq sequencer (
      .CLK(clock), .RST_N, .START,
      .PIXRST({PIXRST15, PIXRST14, PIXRST13, PIXRST12, PIXRST11, PIXRST10, PIXRST9, PIXRST8,
               PIXRST7, PIXRST6, PIXRST5, PIXRST4, PIXRST3, PIXRST2, PIXRST1, PIXRST0}),
      .SEL(sel), .SH, .ROW(row), .VALID, .DONE
  );

  assign {SEL15, SEL14, SEL13, SEL12, SEL11, SEL10, SEL9, SEL8,
          SEL7, SEL6, SEL5, SEL4, SEL3, SEL2, SEL1, SEL0} = sel;

endmodule
