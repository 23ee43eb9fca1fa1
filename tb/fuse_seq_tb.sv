// Self-checking testbench of the fuse read sequencer around a behavioural fuse bank.
`timescale 1ns / 1ps

// Behavioural fuse_read: a bit reads 1 when the selected fuse is above the selected tap. The sense
// node is held low by srst and pd, and reads x while the bias settles or while the select or tap
// lines are not one-hot, so a read taken then fails its bit check.
module fuse_bank (
    input  logic       pd,
    input  logic [7:0] sel,
    input  logic [2:0] tap,
    input  logic       srst,
    input  logic       strobe,
    output logic       dout
);

  localparam realtime BiasSettle  = 1000.0;  // bias_startup limit
  localparam realtime SenseSettle = 40.0;    // strobe_to_valid limit

  real  fuse_ohm[8];
  real  tap_ohm[3];
  logic bias_ready;
  logic sense_raw;
  logic sense;
  logic latch_q;

  initial begin
    tap_ohm[0] = 1000.0;
    tap_ohm[1] = 2000.0;
    tap_ohm[2] = 3500.0;
  end

  function automatic int one_hot_index(input logic [7:0] lines);
    int index;
    index = -1;
    for (int i = 0; i < 8; i++) begin
      if (lines[i] === 1'b1) begin
        if (index >= 0) return -2;
        index = i;
      end else if (lines[i] !== 1'b0) begin
        return -2;
      end
    end
    return index;
  endfunction

  // BIAS AND SENSE NODE
  // A blown fuse pulls the sense node up only after the settling time, while srst and pd pull it
  // down at once.
  assign #(BiasSettle, 0) bias_ready = (pd === 1'b0);

  always @(pd, srst, sel, tap, bias_ready) begin : sense_node
    int fuse;
    int level;
    fuse  = one_hot_index(sel);
    level = one_hot_index({5'b0, tap});
    if (pd === 1'b1 || srst === 1'b1) sense_raw = 1'b0;
    else if (pd !== 1'b0 || srst !== 1'b0 || bias_ready !== 1'b1 || fuse < 0 || level < 0) sense_raw = 1'bx;
    else sense_raw = fuse_ohm[fuse] > tap_ohm[level];
  end

  assign #(SenseSettle, 0) sense = sense_raw;

  // OUTPUT LATCH
  always @(strobe, sense) begin
    if (strobe === 1'b1) latch_q = sense;
    else if (strobe !== 1'b0) latch_q = 1'bx;
  end

  assign dout = latch_q;

endmodule


module fuse_seq_tb;

  localparam realtime ClockPeriod = 50.0;  // 20 MHz
  localparam int      ReadTimeout = 120;   // cycles, against about 73 for a read
  localparam int      MaxMessages = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  int checks = 0;
  int failures = 0;
  int bits_checked = 0;
  int reads_started = 0;
  int skew_step = 0;

  fuse_seq dut (.*);
  fuse_bank bank (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // CHECKS
  function automatic void fail(input string what);
    failures++;
    if (failures <= MaxMessages) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endfunction

  function automatic void check(input bit condition, input string what);
    checks++;
    if (!condition) fail(what);
  endfunction

  function automatic logic [7:0] expected_word(input logic [1:0] code);
    real threshold;
    logic [7:0] word;
    case (code)
      2'b01:   threshold = 1000.0;
      2'b10:   threshold = 3500.0;
      default: threshold = 2000.0;
    endcase
    for (int i = 0; i < 8; i++) word[i] = bank.fuse_ohm[i] > threshold;
    return word;
  endfunction

  task automatic check_word(input logic [7:0] expected, input string what);
    for (int i = 0; i < 8; i++) begin
      bits_checked++;
      check(trim[i] === expected[i],
            $sformatf("%s: trim[%0d] = %b, expected %b (trim %b)", what, i, trim[i], expected[i], trim));
    end
  endtask

  task automatic check_idle_outputs(input string what);
    check(trim === 8'h00, $sformatf("%s: trim = %b, expected zero", what, trim));
    check(valid === 1'b0, $sformatf("%s: valid = %b", what, valid));
    check(pd === 1'b1 && srst === 1'b1 && strobe === 1'b0 && sel === 8'h00 && tap === 3'b000,
          $sformatf("%s: pd %b srst %b strobe %b sel %b tap %b", what, pd, srst, strobe, sel, tap));
  endtask

  // BANK PATTERNS
  // Every bit sees both values over the two patterns, and 1.5 kOhm and 2.7 kOhm are the weak fuses
  // that tell the three modes apart.
  task automatic load_bank(input bit complement);
    real pattern[8];
    pattern = '{500.0, 1500.0, 2700.0, 5000.0, 2700.0, 500.0, 5000.0, 1500.0};
    for (int i = 0; i < 8; i++) begin
      if (!complement) bank.fuse_ohm[i] = pattern[i];
      else if (pattern[i] == 500.0) bank.fuse_ohm[i] = 5000.0;
      else if (pattern[i] == 5000.0) bank.fuse_ohm[i] = 500.0;
      else if (pattern[i] == 1500.0) bank.fuse_ohm[i] = 2700.0;
      else bank.fuse_ohm[i] = 1500.0;
    end
  endtask

  function automatic logic [7:0] weak_fuses();
    logic [7:0] mask;
    for (int i = 0; i < 8; i++) mask[i] = bank.fuse_ohm[i] > 1000.0 && bank.fuse_ohm[i] < 3500.0;
    return mask;
  endfunction

  // TESTER TIMING
  // Tester edges land at phases that step through the clock period and never on a clock edge.
  function automatic realtime skew();
    realtime phases[6];
    phases = '{3.1, 11.7, 19.3, 27.9, 36.4, 44.6};
    skew_step++;
    return phases[skew_step % 6];
  endfunction

  task automatic wait_cycles(input int cycles);
    #(cycles * ClockPeriod + skew());
  endtask

  task automatic wait_valid(input logic level, input int cycles, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < cycles && !seen; i++) begin
      @(posedge clk);
      #1;
      seen = valid === level;
    end
  endtask

  // One read as the tester makes it: mode, then a rising edge of read, held until valid rises.
  task automatic tester_read(input logic [1:0] code, input string what, output logic [7:0] word);
    bit seen;
    mode = code;
    wait_cycles(2);
    read = 1'b1;
    wait_valid(1'b0, 3, seen);
    check(seen, $sformatf("%s: valid did not fall within three cycles of read", what));
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, $sformatf("%s: valid did not rise within %0d cycles", what, ReadTimeout));
    word = trim;
    check_word(expected_word(code), what);
    wait_cycles(2);
    read = 1'b0;
    wait_cycles(3);
  endtask

  // MONITORS
  // trim may change only where valid was low in the cycle before, or under reset.
  logic valid_before;
  always @(negedge clk) valid_before = valid;

  always @(trim) begin
    if (rst_n === 1'b1 && valid_before !== 1'b0)
      fail($sformatf("trim changed to %b while valid was %b", trim, valid_before));
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1 && (pd !== 1'b1 || strobe !== 1'b0 || srst !== 1'b1 || sel !== 8'h00) && valid !== 1'b0)
      fail($sformatf("valid = %b during a read (pd %b strobe %b srst %b sel %b)", valid, pd, strobe, srst, sel));
  end

  // The sense node must not be reset, and the fuse or tap must not move, while the latch is open.
  // srst is checked a moment after its edge to see a strobe that falls in the same time step.
  realtime strobe_fell = 0.0;
  always @(negedge strobe) strobe_fell = $realtime;

  always @(posedge srst) begin
    #0.01;
    if (rst_n === 1'b1 && (strobe !== 1'b0 || $realtime - strobe_fell < ClockPeriod - 1.0))
      fail("srst rose less than a cycle after strobe fell");
  end

  always @(sel) if (strobe !== 1'b0 && rst_n === 1'b1) fail($sformatf("sel moved to %b while strobe was high", sel));
  always @(tap) if (strobe !== 1'b0 && rst_n === 1'b1) fail($sformatf("tap moved to %b while strobe was high", tap));
  always @(posedge strobe) if (pd !== 1'b0 && rst_n === 1'b1) fail("strobe rose in power-down");

  always @(negedge pd) if (rst_n === 1'b1) reads_started++;

  // SEQUENCE
  logic [7:0] word_low;
  logic [7:0] word_normal;
  logic [7:0] word_high;
  logic [7:0] word_other;
  int         started;
  bit         seen;

  initial begin
    load_bank(1'b0);

    // Power-up read in mode 00
    #(7 * ClockPeriod + 11.3);
    check_idle_outputs("in reset");
    rst_n = 1'b1;
    #2;
    check_idle_outputs("at reset release");
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, "power-up read: valid did not rise");
    check_word(expected_word(2'b00), "power-up read");
    check(reads_started == 1, $sformatf("power-up read: %0d reads started", reads_started));
    wait_cycles(5);

    // Every mode code
    tester_read(2'b00, "mode 00", word_normal);
    tester_read(2'b01, "mode 01", word_low);
    tester_read(2'b10, "mode 10", word_high);
    tester_read(2'b11, "mode 11", word_other);
    check(word_low !== word_normal && word_normal !== word_high && word_low !== word_high,
          $sformatf("modes 01, 00 and 10 read %b, %b and %b, not three different words", word_low, word_normal, word_high));
    check(word_other === word_normal, $sformatf("mode 11 read %b, mode 00 %b", word_other, word_normal));

    // Read held past the end of a read, and a new mode under it
    started = reads_started;
    mode = 2'b01;
    wait_cycles(2);
    read = 1'b1;
    wait_valid(1'b0, 3, seen);
    check(seen, "held read: valid did not fall");
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, "held read: valid did not rise");
    check_word(expected_word(2'b01), "held read");
    wait_cycles(1);
    mode = 2'b10;
    wait_cycles(200);
    check(reads_started == started + 1, $sformatf("held read: %0d reads started, expected 1", reads_started - started));
    check(valid === 1'b1, "held read: valid fell with read held high");
    check_word(expected_word(2'b01), "held read, 200 cycles on");
    read = 1'b0;
    wait_cycles(3);
    tester_read(2'b10, "margin-high after a held read", word_other);

    // Read edge during a read
    started = reads_started;
    mode = 2'b00;
    wait_cycles(2);
    read = 1'b1;
    wait_cycles(4);
    read = 1'b0;
    wait_cycles(20);
    read = 1'b1;
    wait_cycles(4);
    read = 1'b0;
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, "second edge: valid did not rise");
    wait_cycles(150);
    check(reads_started == started + 1, $sformatf("second edge: %0d reads started, expected 1", reads_started - started));
    check_word(expected_word(2'b00), "read with a second edge during it");

    // Mode changed during a read, then a re-read in the new mode
    mode = 2'b10;
    wait_cycles(2);
    read = 1'b1;
    wait_valid(1'b0, 3, seen);
    check(seen, "mode change: valid did not fall");
    wait_cycles(10);
    mode = 2'b00;
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, "mode change: valid did not rise");
    check_word(expected_word(2'b10), "mode changed to 00 during a margin-high read");
    wait_cycles(2);
    read = 1'b0;
    wait_cycles(3);
    tester_read(2'b00, "re-read after the mode change", word_other);

    // Reset in the middle of a read
    mode = 2'b01;
    wait_cycles(2);
    read = 1'b1;
    wait (sel[3] === 1'b1);
    wait_cycles(1);
    check(valid === 1'b0, "reset test: valid high in the middle of a read");
    rst_n = 1'b0;
    #1;
    check_idle_outputs("reset in the middle of a read");
    read = 1'b0;
    mode = 2'b00;
    wait_cycles(4);
    check_idle_outputs("held in reset");
    rst_n = 1'b1;
    started = reads_started;
    for (int i = 0; i < 60; i++) begin
      @(negedge clk);
      check(valid === 1'b0 && trim === 8'h00, $sformatf("after reset: valid %b trim %b before the read ends", valid, trim));
    end
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, "after reset: valid did not rise");
    check(reads_started == started + 1, $sformatf("after reset: %0d reads started, expected 1", reads_started - started));
    check_word(expected_word(2'b00), "read after a reset in the middle of a read");
    wait_cycles(5);
    tester_read(2'b01, "tester read after reset", word_other);

    // Margin-read procedure, ending with the normal read
    tester_read(2'b01, "screen margin-low", word_low);
    tester_read(2'b10, "screen margin-high", word_high);
    tester_read(2'b00, "screen normal", word_normal);
    check((word_low ^ word_normal | word_high ^ word_normal) === weak_fuses(),
          $sformatf("screen: weak bits %b, expected %b", word_low ^ word_normal | word_high ^ word_normal, weak_fuses()));
    wait_cycles(100);
    check_word(expected_word(2'b00), "trim after the screen");

    // Complement bank in every mode code
    load_bank(1'b1);
    tester_read(2'b00, "complement, mode 00", word_normal);
    tester_read(2'b01, "complement, mode 01", word_low);
    tester_read(2'b10, "complement, mode 10", word_high);
    tester_read(2'b11, "complement, mode 11", word_other);
    check(word_low !== word_normal && word_normal !== word_high && word_low !== word_high,
          "complement: modes 01, 00 and 10 do not read three different words");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reads_checked = %0d", bits_checked);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(20000 * ClockPeriod);
    $fatal(1, "watchdog: the sequence did not finish");
  end

endmodule
