// Self-checking testbench of the 32-bit sequencer's program controller around a behavioural bank.
`timescale 1ns / 1ps

// Behavioural fuse_bank32. Reads work as in fuse_bank of the 8-bit testbench. A fuse blows once its
// driver has been on for blow_after in total, and then reads blown_ohm. A blow_after of zero never blows.
// The VPP detector reports vpp_up a settling time after vppdet_en rises, and drops vpp_ok at once.
module fuse_bank32 (
    input  logic        pd,
    input  logic [31:0] sel,
    input  logic [2:0]  tap,
    input  logic        srst,
    input  logic        strobe,
    input  logic [31:0] pgm,
    input  logic        vppdet_en,
    output logic        dout,
    output logic        vpp_ok
);

  localparam realtime BiasSettle     = 1000.0;  // bias_startup limit
  localparam realtime SenseSettle    = 40.0;    // strobe_to_valid limit
  localparam realtime DetectorSettle = 500.0;

  real     fuse_ohm[32];
  real     blown_ohm[32];
  realtime blow_after[32];
  realtime driven[32];
  realtime driven_since[32];
  bit      driving[32];
  real     tap_ohm[3];
  logic    vpp_up = 1'b1;
  logic    detector_ready;
  logic    bias_ready;
  logic    sense_raw;
  logic    sense;
  logic    latch_q;

  initial begin
    tap_ohm[0] = 1000.0;
    tap_ohm[1] = 2000.0;
    tap_ohm[2] = 3500.0;
    for (int i = 0; i < 32; i++) begin
      fuse_ohm[i]   = 200.0;
      blown_ohm[i]  = 10000.0;
      blow_after[i] = 2000.0;
      driven[i]     = 0.0;
      driving[i]    = 1'b0;
    end
  end

  function automatic int one_hot_index(input logic [31:0] lines, input int width);
    int index;
    index = -1;
    for (int i = 0; i < width; i++) begin
      if (lines[i] === 1'b1) begin
        if (index >= 0) return -2;
        index = i;
      end else if (lines[i] !== 1'b0) begin
        return -2;
      end
    end
    return index;
  endfunction

  // VPP DETECTOR
  assign #(DetectorSettle, 0) detector_ready = (vppdet_en === 1'b1);
  assign vpp_ok = detector_ready === 1'b1 && vpp_up === 1'b1;

  // PROGRAM DRIVERS
  always @(pgm, vpp_up) begin : drivers
    bit active;
    for (int i = 0; i < 32; i++) begin
      active = pgm[i] === 1'b1 && vpp_up === 1'b1;
      if (active && !driving[i]) begin
        driven_since[i] = $realtime;
      end else if (!active && driving[i]) begin
        driven[i] += $realtime - driven_since[i];
        if (blow_after[i] > 0.0 && driven[i] >= blow_after[i]) fuse_ohm[i] = blown_ohm[i];
      end
      driving[i] = active;
    end
  end

  // BIAS AND SENSE NODE
  // A read taken while a program driver is on, or with select or tap lines not one-hot, reads x.
  assign #(BiasSettle, 0) bias_ready = (pd === 1'b0);

  always @(pd, srst, sel, tap, pgm, bias_ready) begin : sense_node
    int fuse;
    int level;
    fuse  = one_hot_index(sel, 32);
    level = one_hot_index({29'b0, tap}, 3);
    if (pd === 1'b1 || srst === 1'b1) sense_raw = 1'b0;
    else if (pd !== 1'b0 || srst !== 1'b0 || bias_ready !== 1'b1 || fuse < 0 || level < 0 || pgm !== '0)
      sense_raw = 1'bx;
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


module fuse_seq32_tb;

  localparam realtime ClockPeriod    = 50.0;  // 20 MHz
  localparam int      ReadTimeout    = 250;   // cycles, against about 170 for a read
  localparam int      RequestTimeout = 1200;  // cycles, against about 890 for three pulses
  localparam int      PulseCycles    = 200;
  localparam int      DetectCycles   = 20;
  localparam int      CoolCycles     = 20;
  localparam int      MaxMessages    = 40;

  typedef enum {
    Refused,
    Done,
    Failed,
    Unfinished
  } outcome_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  mode = 2'b00;
  logic        read = 1'b0;
  logic        dout;
  logic        prog = 1'b0;
  logic [4:0]  prog_addr = '0;
  logic [7:0]  prog_key = '0;
  logic        vpp_ok;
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

  int checks = 0;
  int failures = 0;
  int requests_checked = 0;
  int skew_step = 0;

  fuse_seq32 dut (.*);
  fuse_bank32 bank (.*);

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

  function automatic logic [31:0] expected_word(input logic [1:0] code);
    real threshold;
    logic [31:0] word;
    case (code)
      2'b01:   threshold = 1000.0;
      2'b10:   threshold = 3500.0;
      default: threshold = 2000.0;
    endcase
    for (int i = 0; i < 32; i++) word[i] = bank.fuse_ohm[i] > threshold;
    return word;
  endfunction

  function automatic bit near(input realtime value, input realtime target);
    return value > target - 0.5 && value < target + 0.5;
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

  task automatic tester_read(input logic [1:0] code, input string what);
    bit seen;
    mode = code;
    wait_cycles(2);
    read = 1'b1;
    wait_valid(1'b0, 3, seen);
    check(seen, $sformatf("%s: valid did not fall within three cycles of read", what));
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, $sformatf("%s: valid did not rise within %0d cycles", what, ReadTimeout));
    check(trim === expected_word(code), $sformatf("%s: trim %h, expected %h", what, trim, expected_word(code)));
    wait_cycles(2);
    read = 1'b0;
    wait_cycles(3);
  endtask

  // MONITORS
  // Every pulse is logged with its line and length. pgm is judged a moment after each change, so that
  // a gate and its input that move in one time step are seen settled.
  realtime pulse_lengths[$];
  int      pulse_lines[$];
  realtime pulse_start;
  int      pulse_line = -1;
  realtime pgm_fell = -1.0e9;
  realtime detector_rose;
  int      detector_enables = 0;
  int      verify_strobes = 0;
  int      verify_line = -1;
  realtime last_clock_edge;
  logic [31:0] trim_at_request;
  logic        valid_at_request;

  // Icarus's $isunknown reports 1 for a concatenation of known bits, so it is given a vector.
  wire [4:0] program_status = {prog_busy, prog_done, prog_fail, prog_refused, vppdet_en};

  always @(posedge clk) last_clock_edge = $realtime;

  always @(pgm, pd, sel) begin
    #0.01;
    if (rst_n === 1'b1 && pgm !== '0) begin
      check(!$isunknown(pgm) && $countones(pgm) == 1, $sformatf("pgm = %h is not one line", pgm));
      check(pd === 1'b1, $sformatf("pgm = %h while pd = %b", pgm, pd));
      check(sel === '0, $sformatf("pgm = %h while sel = %h", pgm, sel));
    end
  end

  always @(pgm) begin : pulse_log
    int line;
    #0.01;
    line = $countones(pgm) == 1 && !$isunknown(pgm) ? $clog2(pgm) : -1;
    if (pulse_line >= 0 && line != pulse_line) begin
      pulse_lengths.push_back($realtime - pulse_start);
      pulse_lines.push_back(pulse_line);
      pgm_fell   = $realtime;
      pulse_line = -1;
    end
    if (line >= 0 && pulse_line < 0) begin
      if (pulse_lengths.size() == 0 || pgm_fell < detector_rose)
        check(near($realtime - detector_rose, DetectCycles * ClockPeriod),
              $sformatf("first pulse began %0.1f ns after vppdet_en rose", $realtime - detector_rose));
      pulse_start = $realtime;
      pulse_line  = line;
    end
  end

  always @(posedge vppdet_en) begin
    detector_rose = $realtime;
    detector_enables++;
  end

  // Verify reads: pd falls a fixed time after the pulse, and one strobe reads the pulsed bit at margin-high.
  always @(negedge pd) begin
    if (rst_n === 1'b1 && prog_busy === 1'b1)
      check(near($realtime - pgm_fell, CoolCycles * ClockPeriod),
            $sformatf("verify power-up %0.1f ns after pgm fell", $realtime - pgm_fell));
  end

  always @(posedge strobe) begin
    if (rst_n === 1'b1 && prog_busy === 1'b1) begin
      verify_strobes++;
      check(tap === 3'b100 && pd === 1'b0 && sel === 32'(1) << verify_line,
            $sformatf("verify strobe with tap %b pd %b sel %h, bit %0d", tap, pd, sel, verify_line));
    end
  end

  always @(posedge prog_busy) begin
    trim_at_request  = trim;
    valid_at_request = valid;
  end

  // Cycle by cycle: no unknown program line, trim and valid still while a request runs
  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      check(!$isunknown(pgm) && $countones(pgm) <= 1, $sformatf("pgm = %h", pgm));
      check(!$isunknown(program_status), $sformatf("busy, done, fail, refused, vppdet_en = %b", program_status));
      if (prog_busy === 1'b1)
        check(trim === trim_at_request && valid === valid_at_request,
              $sformatf("trim %h valid %b changed during a program (were %h, %b)", trim, valid, trim_at_request,
                        valid_at_request));
      if (pgm !== '0)
        check(srst === 1'b1 && strobe === 1'b0, $sformatf("srst %b strobe %b during a pulse", srst, strobe));
    end
  end

  // REQUESTS
  // The tester sets address and key, raises prog and lowers it six cycles later, and the request is
  // followed until the controller refuses it or drops prog_busy.
  task automatic await_outcome(output outcome_t outcome, output int refused_cycles, output bit busy_seen);
    outcome        = Unfinished;
    refused_cycles = 0;
    busy_seen      = 1'b0;
    for (int cycle = 0; cycle < RequestTimeout && outcome == Unfinished; cycle++) begin
      @(negedge clk);
      if (cycle == 6) prog = 1'b0;
      if (prog_refused === 1'b1) refused_cycles++;
      if (prog_busy === 1'b1) busy_seen = 1'b1;
      if (refused_cycles > 0 && prog_refused !== 1'b1 && prog_busy !== 1'b1) outcome = Refused;
      else if (busy_seen && prog_busy === 1'b0 && prog_refused !== 1'b1)
        outcome = prog_done === 1'b1 ? Done : prog_fail === 1'b1 ? Failed : Unfinished;
    end
    wait_cycles(1);
    prog = 1'b0;
  endtask

  task automatic raise_prog(input int address, input logic [7:0] key);
    prog_addr   = 5'(address);
    prog_key    = key;
    verify_line = address;
    wait_cycles(1);
    prog = 1'b1;
  endtask

  task automatic request(input int address, input logic [7:0] key, input outcome_t expected,
                         input int expected_pulses, input string what);
    outcome_t    outcome;
    int          refused_cycles;
    bit          busy_seen;
    int          pulses_before;
    int          strobes_before;
    int          enables_before;
    logic        done_before;
    logic        fail_before;
    logic [31:0] trim_before;
    logic        valid_before;
    int          pulses;

    pulses_before  = pulse_lengths.size();
    strobes_before = verify_strobes;
    enables_before = detector_enables;
    done_before    = prog_done;
    fail_before    = prog_fail;
    trim_before    = trim;
    valid_before   = valid;

    raise_prog(address, key);
    await_outcome(outcome, refused_cycles, busy_seen);
    wait_cycles(3);
    pulses = pulse_lengths.size() - pulses_before;

    check(outcome == expected, $sformatf("%s: outcome %s, expected %s", what, outcome.name(), expected.name()));
    check(pulses == expected_pulses, $sformatf("%s: %0d pulses, expected %0d", what, pulses, expected_pulses));
    for (int i = pulses_before; i < pulse_lengths.size(); i++) begin
      check(near(pulse_lengths[i], PulseCycles * ClockPeriod),
            $sformatf("%s: pulse %0d lasted %0.1f ns", what, i - pulses_before + 1, pulse_lengths[i]));
      check(pulse_lines[i] == address, $sformatf("%s: pulse on line %0d", what, pulse_lines[i]));
    end
    check(verify_strobes - strobes_before == pulses,
          $sformatf("%s: %0d verify strobes for %0d pulses", what, verify_strobes - strobes_before, pulses));
    check(trim === trim_before && valid === valid_before, $sformatf("%s: trim or valid changed", what));
    check(prog_refused === 1'b0 && prog_busy === 1'b0 && vppdet_en === 1'b0 && pgm === '0,
          $sformatf("%s: refused %b busy %b vppdet_en %b pgm %h after the request", what, prog_refused, prog_busy,
                    vppdet_en, pgm));
    case (expected)
      Refused: begin
        check(refused_cycles == 1, $sformatf("%s: prog_refused high for %0d cycles", what, refused_cycles));
        check(prog_done === done_before && prog_fail === fail_before,
              $sformatf("%s: done %b fail %b changed by a refusal", what, prog_done, prog_fail));
        check(detector_enables - enables_before == (bank.vpp_up ? 0 : 1) && busy_seen == !bank.vpp_up,
              $sformatf("%s: vppdet_en rose %0d times, busy seen %b", what, detector_enables - enables_before,
                        busy_seen));
      end
      Done: begin
        check(prog_done === 1'b1 && prog_fail === 1'b0, $sformatf("%s: done %b fail %b", what, prog_done, prog_fail));
        check(detector_enables - enables_before == 1, $sformatf("%s: vppdet_en rose %0d times", what,
                                                                  detector_enables - enables_before));
      end
      default: begin
        check(prog_done === 1'b0 && prog_fail === 1'b1, $sformatf("%s: done %b fail %b", what, prog_done, prog_fail));
        check(detector_enables - enables_before == 1, $sformatf("%s: vppdet_en rose %0d times", what,
                                                                  detector_enables - enables_before));
      end
    endcase
    requests_checked++;
  endtask

  // A request that is interrupted once its pulse has run for a while
  task automatic request_until_pulse(input int address, input int pulse_cycles_before, input string what);
    bit seen;
    raise_prog(address, 8'hA5);
    seen = 1'b0;
    for (int cycle = 0; cycle < 100 && !seen; cycle++) begin
      @(negedge clk);
      if (cycle == 6) prog = 1'b0;
      seen = pgm !== '0;
    end
    prog = 1'b0;
    check(seen, $sformatf("%s: no pulse began", what));
    #(pulse_cycles_before * ClockPeriod + skew());
  endtask

  // SEQUENCE
  int      pulses_before;
  int      strobes_before;
  int      refused_cycles;
  bit      busy_seen;
  bit      seen;
  int      valid_falls;
  outcome_t outcome;
  realtime cut_at;

  always @(negedge valid) if (rst_n === 1'b1) valid_falls++;

  initial begin
    // Bits that take more than one pulse, never blow, or blow to a weak 3 kOhm
    bank.blow_after[7]  = 15000.0;
    bank.blow_after[3]  = 25000.0;
    bank.blow_after[12] = 0.0;
    bank.blown_ohm[20]  = 3000.0;
    bank.blow_after[14] = 20000.0;

    // Reset
    #(7 * ClockPeriod + 11.3);
    check(pgm === '0 && vppdet_en === 1'b0 && prog_busy === 1'b0 && prog_done === 1'b0 && prog_fail === 1'b0 &&
          prog_refused === 1'b0, "in reset: program outputs not low");
    rst_n = 1'b1;

    // Request during the power-up read, before any read has completed
    wait_cycles(3);
    request(0, 8'hA5, Refused, 0, "during the power-up read");
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, "power-up read: valid did not rise");
    check(trim === expected_word(2'b00), $sformatf("power-up read: trim %h", trim));
    wait_cycles(5);

    // Wrong key
    request(0, 8'h5A, Refused, 0, "key 5A");
    request(0, 8'hA4, Refused, 0, "key A4");

    // Blown in the first pulse, at both ends of the bank
    request(0, 8'hA5, Done, 1, "bit 0");
    request(31, 8'hA5, Done, 1, "bit 31");

    // vpp_ok low: refused after the detector has been asked, and prog_done kept
    bank.vpp_up = 1'b0;
    request(1, 8'hA5, Refused, 0, "vpp_ok low");
    check(bank.fuse_ohm[1] == 200.0, "vpp_ok low: fuse blown");
    bank.vpp_up = 1'b1;

    // Request during a tester read
    mode = 2'b00;
    wait_cycles(2);
    read = 1'b1;
    wait_cycles(10);
    request(2, 8'hA5, Refused, 0, "during a tester read");
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, "read under a request: valid did not rise");
    check(trim === expected_word(2'b00), $sformatf("read under a request: trim %h", trim));
    read = 1'b0;
    wait_cycles(3);

    // Retries
    request(7, 8'hA5, Done, 2, "bit 7, blown by the second pulse");
    request(3, 8'hA5, Done, 3, "bit 3, blown by the third pulse");
    request(12, 8'hA5, Failed, 3, "bit 12, never blows");
    request(0, 8'h00, Refused, 0, "key 00 after a failed program");
    check(prog_fail === 1'b1, "prog_fail cleared by a refused request");
    request(20, 8'hA5, Failed, 3, "bit 20, blows weak");

    // A second edge during a pulse is refused and the pulse runs on
    pulses_before = pulse_lengths.size();
    request_until_pulse(5, 50, "bit 5 with a second edge");
    raise_prog(5, 8'hA5);
    seen = 1'b0;
    refused_cycles = 0;
    for (int cycle = 0; cycle < 10; cycle++) begin
      @(negedge clk);
      if (cycle == 6) prog = 1'b0;
      if (prog_refused === 1'b1) refused_cycles++;
    end
    check(refused_cycles == 1 && pgm === 32'(1) << 5,
          $sformatf("second edge: prog_refused high %0d cycles, pgm %h", refused_cycles, pgm));
    wait (prog_busy === 1'b0);
    wait_cycles(2);
    check(prog_done === 1'b1 && pulse_lengths.size() == pulses_before + 1 &&
          near(pulse_lengths[pulses_before], PulseCycles * ClockPeriod),
          "second edge: bit 5 not programmed by one full pulse");
    requests_checked += 2;

    // A read edge during a program is ignored
    valid_falls = 0;
    request_until_pulse(6, 20, "bit 6 with a read edge");
    read = 1'b1;
    wait (prog_busy === 1'b0);
    wait_cycles(200);
    read = 1'b0;
    check(valid_falls == 0 && valid === 1'b1 && prog_done === 1'b1,
          $sformatf("read edge during a program: %0d reads started, done %b", valid_falls, prog_done));
    requests_checked++;
    wait_cycles(3);

    // vpp_ok falls in the middle of a pulse: pgm drops in the same time step, the program fails and no
    // verify follows
    pulses_before  = pulse_lengths.size();
    strobes_before = verify_strobes;
    request_until_pulse(9, 20, "bit 9 with vpp falling");
    bank.vpp_up = 1'b0;
    cut_at      = $realtime;
    #1;
    check(pgm === '0 && last_clock_edge < cut_at, $sformatf("vpp_ok fell: pgm %h a nanosecond later", pgm));
    wait (prog_busy === 1'b0);
    wait_cycles(60);
    check(prog_fail === 1'b1 && prog_done === 1'b0 && verify_strobes == strobes_before,
          $sformatf("vpp_ok fell: done %b fail %b, %0d verify strobes", prog_done, prog_fail,
                    verify_strobes - strobes_before));
    check(pulse_lengths.size() == pulses_before + 1 && pulse_lengths[pulses_before] < 30 * ClockPeriod,
          "vpp_ok fell: pulse not cut short");
    check(bank.fuse_ohm[9] == 200.0, "vpp_ok fell: fuse blown");
    requests_checked++;
    bank.vpp_up = 1'b1;
    request(9, 8'hA5, Done, 1, "bit 9 again with vpp up");

    // Tester reads after programming: the weak fuse reads 1 in normal and 0 in margin-high
    tester_read(2'b00, "normal read after programming");
    check(trim === 32'h8010_02E9, $sformatf("normal read after programming: trim %h", trim));
    tester_read(2'b10, "margin-high read after programming");
    check(trim === 32'h8000_02E9, $sformatf("margin-high read after programming: trim %h", trim));

    // Reset in the middle of a pulse: pgm drops before the next clock edge and the program ends
    mode = 2'b00;
    request_until_pulse(14, 60, "bit 14 with reset");
    rst_n  = 1'b0;
    cut_at = $realtime;
    #1;
    check(pgm === '0 && last_clock_edge < cut_at, $sformatf("reset: pgm %h a nanosecond later", pgm));
    check(prog_busy === 1'b0 && prog_done === 1'b0 && prog_fail === 1'b0 && vppdet_en === 1'b0 && valid === 1'b0,
          "reset: program outputs not cleared");
    wait_cycles(4);
    rst_n = 1'b1;
    wait_valid(1'b1, ReadTimeout, seen);
    check(seen, "after reset: valid did not rise");
    check(trim === 32'h8010_02E9 && bank.fuse_ohm[14] == 200.0, $sformatf("after reset: trim %h", trim));
    requests_checked++;
    wait_cycles(5);

    // The same bit, programmed whole after the reset
    request(14, 8'hA5, Done, 2, "bit 14 after the reset");
    tester_read(2'b00, "normal read at the end");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("requests_checked = %0d", requests_checked);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(40000 * ClockPeriod);
    $fatal(1, "watchdog: the sequence did not finish");
  end

endmodule
