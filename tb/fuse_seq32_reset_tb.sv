// Reset test of the 32-bit sequencer: every output known from reset onwards, and no pgm line in reset.
`timescale 1ns / 1ps

module fuse_seq32_reset_tb;

  localparam realtime ClockPeriod = 50.0;  // 20 MHz
  localparam int      HoldCycles  = 8;
  localparam int      RunCycles   = 1000;   // power-up read, a read from the read pin and a program request

  logic        clk = 1'b0;
  logic        rst_n;
  logic [1:0]  mode = 2'b00;
  logic        read = 1'b0;
  logic        dout;
  logic        prog = 1'b0;
  logic [4:0]  prog_addr = 5'd17;
  logic [7:0]  prog_key = 8'hA5;
  logic        vpp_ok = 1'b1;
  logic        pd;
  logic [31:0] sel;
  logic [2:0]  tap;
  logic        srst;
  logic        strobe;
  logic [31:0] pgm;
  logic        vppdet_en;
  logic [31:0] trim;
  logic        valid;
  logic        prog_busy;
  logic        prog_done;
  logic        prog_fail;
  logic        prog_refused;

  logic [107:0] outputs;
  logic [107:0] unknown = '0;
  int           samples = 0;
  int           pgm_in_reset = 0;
  bit           pulse_seen = 1'b0;

  fuse_seq32 dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // Known data for every bit, so an unknown trim comes from the sequencer alone
  assign dout = |(sel & 32'hA5C3_0F69);

  assign outputs = {pd, sel, tap, srst, strobe, pgm, vppdet_en, trim, valid, prog_busy, prog_done, prog_fail,
                    prog_refused};

  // SAMPLES
  // Every output bit is sampled mid-cycle, from the first edge in reset to the end of the run. A program
  // request runs into reset twice: held from the start, and cut in the middle of its pulse.
  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    if (rst_n !== 1'b1 && pgm !== '0) pgm_in_reset++;
    samples++;
  endtask

  initial begin
    #3.7;
    rst_n = 1'b0;
    #1;
    sample();
    repeat (HoldCycles) begin
      @(negedge clk);
      prog = ~prog;
      sample();
    end
    prog = 1'b0;

    #11.3;
    rst_n = 1'b1;
    #1;
    sample();

    for (int i = 0; i < RunCycles; i++) begin
      @(negedge clk);
      if (i == 250) read = 1'b1;
      if (i == 260) read = 1'b0;
      if (i == 500) prog = 1'b1;
      if (i == 510) prog = 1'b0;
      if (pgm !== '0) pulse_seen = 1'b1;
      if (i == 600) begin
        #7.9;
        rst_n = 1'b0;
        #0.5;
        sample();
      end
      if (i == 604) rst_n = 1'b1;
      sample();
    end

    // Without a pulse cut by reset the figure is left out, so the bench fails.
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    if (pulse_seen) $display("pgm_in_reset = %0d", pgm_in_reset);
    else $display("no pulse began, so reset was not tried in the middle of one");
    $finish;
  end

endmodule
