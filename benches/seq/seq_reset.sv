// Outputs of readout_seq must be known while RST_N is held low, whatever the inputs do
`timescale 1ns / 1ps

module seq_reset;

  logic        clk, rst_n, start;
  logic [15:0] pixrst;
  logic [15:0] sel;
  logic        sh, valid, done;
  logic [3:0]  row;

  int unsigned checks = 0;
  int unsigned unknown = 0;
  int unsigned seed = 7;

  readout_seq dut (
      .CLK(clk), .RST_N(rst_n), .START(start), .PIXRST(pixrst),
      .SEL(sel), .SH(sh), .ROW(row), .VALID(valid), .DONE(done)
  );

  // One sample of every output bit
  task automatic sample(input string stage);
    logic [23:0] outputs;
    outputs = {sel, sh, row, valid, done};
    checks++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        if (unknown <= 20) $display("unknown output bit %0d (%b) at %0t ns, %s", i, outputs[i], $time, stage);
      end
  endtask

  // Clock and inputs left unknown, then toggling
  task automatic hold_in_reset(input string stage, input int cycles, input bit clock_known,
                               input bit inputs_known);
    for (int c = 0; c < cycles; c++) begin
      clk    = clock_known ? 1'b0 : 1'bx;
      start  = inputs_known ? 1'($urandom(seed) % 2) : 1'bx;
      pixrst = inputs_known ? 16'($urandom(seed)) : 'x;
      seed++;
      #1   sample(stage);
      #249 sample(stage);
      clk = clock_known ? 1'b1 : 1'bx;
      #1   sample(stage);
      #249 sample(stage);
    end
  endtask

  initial begin
    clk    = 1'bx;
    rst_n  = 1'bx;
    start  = 1'bx;
    pixrst = 'x;

    // Power-up with everything unknown
    #10 rst_n = 1'b0;
    #1  sample("power-up, inputs X");
    hold_in_reset("power-up, clock and inputs X", 8, 1'b0, 1'b0);
    hold_in_reset("power-up, inputs X", 8, 1'b1, 1'b0);
    hold_in_reset("power-up, inputs toggling", 32, 1'b1, 1'b1);

    // Released with the inputs unknown, then asserted again
    rst_n = 1'b1;
    for (int half = 0; half < 8; half++) begin
      clk = half % 2 == 0;
      #250;
    end
    rst_n = 1'b0;
    #1 sample("asserted from an unknown state");
    hold_in_reset("from an unknown state, inputs X", 4, 1'b1, 1'b0);

    // Reset in the middle of a frame
    // The frame runs with one pixel resetting in every slot, so the guard and the repeat are
    // busy when RST_N falls.
    for (int stop = 1; stop <= 40; stop += 3) begin
      rst_n  = 1'b1;
      start  = 1'b1;
      pixrst = '0;
      for (int half = 0; half < 2 * stop; half++) begin
        clk = half % 2 == 0;
        pixrst = (half % 7 == 3) ? '1 : '0;
        #250;
      end
      rst_n  = 1'b0;
      start  = 1'bx;
      pixrst = 'x;
      #1 sample($sformatf("reset after %0d clocks", stop));
      hold_in_reset("inside a frame, inputs X", 4, 1'b1, 1'b0);
      hold_in_reset("inside a frame, clock X", 2, 1'b0, 1'b0);
    end

    if (checks == 0) $fatal(1, "no output was sampled");
    $display("samples = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
