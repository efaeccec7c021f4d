// Scalar ports for ngspice's d_cosim, which maps bits in declaration order
`timescale 1ns / 1ps

module readout_seq_cosim (
    input  logic CLK, RST_N, START,
    output logic SEL0, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7,
    output logic SEL8, SEL9, SEL10, SEL11, SEL12, SEL13, SEL14, SEL15,
    output logic SH, VALID, DONE
);

  logic [15:0] sel;
  logic [3:0]  row;

  readout_seq sequencer (.CLK, .RST_N, .START, .SEL(sel), .SH, .ROW(row), .VALID, .DONE);

  assign {SEL15, SEL14, SEL13, SEL12, SEL11, SEL10, SEL9, SEL8,
          SEL7, SEL6, SEL5, SEL4, SEL3, SEL2, SEL1, SEL0} = sel;

endmodule
