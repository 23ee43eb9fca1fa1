// Reset test of the fuse read sequencer: every output bit must be known from reset onwards.
`timescale 1ns / 1ps

module fuse_seq_reset_tb;

  localparam realtime ClockPeriod = 50.0;  // 20 MHz
  localparam int      HoldCycles  = 8;
  localparam int      RunCycles   = 400;   // the power-up read and one read from the read pin

  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] mode = 2'b00;
  logic       read = 1'b0;
  logic       dout;
  logic       pd;
  logic [7:0] sel;
  logic [2:0] tap;
  logic       srst;
  logic       strobe;
  logic [7:0] trim;
  logic       valid;

  logic [22:0] outputs;
  logic [22:0] unknown = '0;
  int          samples = 0;

  fuse_seq dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // Known data for every bit, so an unknown trim comes from the sequencer alone
  assign dout = |(sel & 8'b1010_0101);

  assign outputs = {pd, sel, tap, srst, strobe, trim, valid};

  // SAMPLES
  // Every output bit is sampled mid-cycle, from the first edge in reset to the end of the run.
  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
  endtask

  initial begin
    #3.7;
    rst_n = 1'b0;
    #1;
    sample();
    repeat (HoldCycles) begin
      @(negedge clk);
      sample();
    end

    #11.3;
    rst_n = 1'b1;
    #1;
    sample();

    for (int i = 0; i < RunCycles; i++) begin
      @(negedge clk);
      if (i == 150) read = 1'b1;
      if (i == 160) read = 1'b0;
      sample();
    end

    if (unknown !== '0)
      $display("unknown bits: pd %b sel %b tap %b srst %b strobe %b trim %b valid %b",
               unknown[22], unknown[21:14], unknown[13:11], unknown[10], unknown[9], unknown[8:1], unknown[0]);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
