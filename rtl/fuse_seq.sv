// Sequencer that reads the trim fuses serially into the shadow register, and programs the 32-bit bank.
`timescale 1ns / 1ps

// The program ports exist only on fuse_seq_core and fuse_seq32. fuse_seq keeps the 8-bit port list that
// the read macro's d_cosim wrapper, testbenches and flow are built on.
module fuse_seq_core #(
    parameter int BITS = 8
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [1:0]              mode,       // 00 normal, 01 margin-low, 10 margin-high, 11 normal
    input  logic                    read,
    input  logic                    dout,
    input  logic                    prog,
    input  logic [$clog2(BITS)-1:0] prog_addr,
    input  logic [7:0]              prog_key,
    input  logic                    vpp_ok,
    output logic                    pd,
    output logic [BITS-1:0]         sel,
    output logic [2:0]              tap,        // [0] margin-low, [1] normal, [2] margin-high
    output logic                    srst,
    output logic                    strobe,
    output logic [BITS-1:0]         pgm,
    output logic                    vppdet_en,
    output logic [BITS-1:0]         trim,
    output logic                    valid,
    output logic                    prog_busy,
    output logic                    prog_done,
    output logic                    prog_fail,
    output logic                    prog_refused
);

  localparam int WaitCycles = 40;
  localparam int IndexBits = $clog2(BITS);

  if (BITS != 8 && BITS != 32) begin : bad_width
    $error("fuse_seq_core: BITS must be 8 or 32");
  end

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Bits,
    Load
  } state_t;

  // Icarus finds no enum member declared inside a generate block, so the program states live here.
  typedef enum logic [2:0] {
    Off,
    Detect,
    Pulse,
    Cool,
    Power,
    Sense,
    Close,
    Judge
  } prog_state_t;

  state_t                 state;
  logic [5:0]             wait_count;
  logic [IndexBits-1:0]   bit_index;
  logic [1:0]             phase;
  logic [BITS-1:0]        capture;
  logic                   start_pending;
  logic [2:0]             read_sync;
  logic                   read_hold;     // a program owns the core
  logic                   read_pd;
  logic [BITS-1:0]        read_sel;
  logic [2:0]             read_tap;
  logic                   read_srst;
  logic                   read_strobe;

  // READ REQUEST
  // The tester's read pin is asynchronous, so it is synchronised, and only its rising edge seen while idle
  // starts a read. A level held past the end of a read therefore never starts a second one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) read_sync <= 3'b000;
    else read_sync <= {read_sync[1:0], read};
  end

  wire read_rise = read_sync[1] & ~read_sync[2];

  // TAP SELECT
  function automatic logic [2:0] tap_of(input logic [1:0] code);
    case (code)
      2'b01:   return 3'b001;
      2'b10:   return 3'b100;
      default: return 3'b010;
    endcase
  endfunction

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= Idle;
      start_pending <= 1'b1;
      wait_count    <= '0;
      bit_index     <= '0;
      phase         <= '0;
      capture       <= '0;
      trim          <= '0;
      valid         <= 1'b0;
      read_pd       <= 1'b1;
      read_sel      <= '0;
      read_tap      <= '0;
      read_srst     <= 1'b1;
      read_strobe   <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          if ((start_pending || read_rise) && !read_hold) begin
            start_pending <= 1'b0;
            read_tap      <= tap_of(mode);
            valid         <= 1'b0;
            read_pd       <= 1'b0;
            wait_count    <= WaitCycles[5:0] - 6'd1;
            state         <= Settle;
          end
        end

        Settle: begin
          if (wait_count == 0) begin
            bit_index <= '0;
            phase     <= '0;
            read_sel  <= BITS'(1);
            read_srst <= 1'b1;
            state     <= Bits;
          end else begin
            wait_count <= wait_count - 6'd1;
          end
        end

        Bits: begin
          phase <= phase + 2'd1;
          case (phase)
            2'd0: begin
              read_srst   <= 1'b0;
              read_strobe <= 1'b1;
            end
            2'd1: read_strobe <= 1'b1;
            2'd2: read_strobe <= 1'b0;
            default: begin
              // The latch closed a cycle ago, so dout is steady here.
              capture[bit_index] <= dout;
              read_srst          <= 1'b1;
              if (bit_index == IndexBits'(BITS - 1)) begin
                read_sel <= '0;
                state    <= Load;
              end else begin
                read_sel  <= read_sel << 1;
                bit_index <= bit_index + 1'b1;
              end
            end
          endcase
        end

        default: begin
          trim     <= capture;
          valid    <= 1'b1;
          read_pd  <= 1'b1;
          read_tap <= '0;
          state    <= Idle;
        end
      endcase
    end
  end

  // PROGRAM CONTROLLER
  if (BITS == 32) begin : programming

    localparam logic [7:0] Key = 8'hA5;
    localparam int DetectCycles = 20;
    localparam int PulseCycles = 200;
    localparam int CoolCycles = 20;
    localparam int MaxPulses = 3;

    prog_state_t           prog_state;
    logic [2:0]            prog_sync;
    logic [1:0]            vpp_sync;
    logic                  read_done;     // a read has completed since reset
    logic [7:0]            count;
    logic [1:0]            pulses;
    logic [1:0]            sense_phase;
    logic [BITS-1:0]       target;        // one-hot copy of prog_addr
    logic [BITS-1:0]       pgm_q;
    logic                  verify_power;
    logic [BITS-1:0]       verify_sel;
    logic [2:0]            verify_tap;
    logic                  verify_release;
    logic                  verify_strobe;
    logic                  blown;

    // REQUEST AND SUPPLY SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        prog_sync <= 3'b000;
        vpp_sync  <= 2'b00;
      end else begin
        prog_sync <= {prog_sync[1:0], prog};
        vpp_sync  <= {vpp_sync[0], vpp_ok};
      end
    end

    wire prog_rise = prog_sync[1] & ~prog_sync[2];
    wire vpp_good = vpp_sync[1];

    // The read machine is idle and not about to start, so the edge can take the core.
    wire core_free = state == Idle && !start_pending && !read_rise;
    wire accept = prog_rise && prog_state == Off && core_free && read_done && prog_key == Key;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) read_done <= 1'b0;
      else if (state == Load) read_done <= 1'b1;
    end

    // PROGRAM SEQUENCE
    // prog_done and prog_fail hold the result of the last program until the next request reaches its
    // first pulse. A refused request leaves them as they were, and reset clears them.
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        prog_state     <= Off;
        count          <= '0;
        pulses         <= '0;
        sense_phase    <= '0;
        target         <= '0;
        pgm_q          <= '0;
        verify_power   <= 1'b0;
        verify_sel     <= '0;
        verify_tap     <= '0;
        verify_release <= 1'b0;
        verify_strobe  <= 1'b0;
        blown          <= 1'b0;
        vppdet_en      <= 1'b0;
        prog_busy      <= 1'b0;
        prog_done      <= 1'b0;
        prog_fail      <= 1'b0;
        prog_refused   <= 1'b0;
      end else begin
        prog_refused <= prog_rise && !accept;

        case (prog_state)
          Off: begin
            if (accept) begin
              target     <= BITS'(1) << prog_addr;
              vppdet_en  <= 1'b1;
              prog_busy  <= 1'b1;
              count      <= 8'(DetectCycles - 1);
              prog_state <= Detect;
            end
          end

          Detect: begin
            if (count != 0) begin
              count <= count - 8'd1;
            end else if (vpp_good) begin
              prog_done  <= 1'b0;
              prog_fail  <= 1'b0;
              pulses     <= 2'd1;
              pgm_q      <= target;
              count      <= 8'(PulseCycles - 1);
              prog_state <= Pulse;
            end else begin
              prog_refused <= 1'b1;
              vppdet_en    <= 1'b0;
              prog_busy    <= 1'b0;
              prog_state   <= Off;
            end
          end

          Pulse: begin
            if (!vpp_good) begin
              pgm_q      <= '0;
              prog_fail  <= 1'b1;
              vppdet_en  <= 1'b0;
              prog_busy  <= 1'b0;
              prog_state <= Off;
            end else if (count == 0) begin
              pgm_q      <= '0;
              count      <= 8'(CoolCycles - 1);
              prog_state <= Cool;
            end else begin
              count <= count - 8'd1;
            end
          end

          // Margin-high verify of the target bit alone, timed as one bit of a read
          Cool: begin
            if (count == 0) begin
              verify_power <= 1'b1;
              verify_tap   <= 3'b100;
              count        <= 8'(WaitCycles - 1);
              prog_state   <= Power;
            end else begin
              count <= count - 8'd1;
            end
          end

          Power: begin
            if (count == 0) begin
              verify_sel  <= target;
              sense_phase <= '0;
              prog_state  <= Sense;
            end else begin
              count <= count - 8'd1;
            end
          end

          Sense: begin
            sense_phase <= sense_phase + 2'd1;
            case (sense_phase)
              2'd0: begin
                verify_release <= 1'b1;
                verify_strobe  <= 1'b1;
              end
              2'd1: verify_strobe <= 1'b1;
              2'd2: verify_strobe <= 1'b0;
              default: begin
                blown          <= dout;
                verify_release <= 1'b0;
                verify_sel     <= '0;
                prog_state     <= Close;
              end
            endcase
          end

          Close: begin
            verify_power <= 1'b0;
            verify_tap   <= '0;
            prog_state   <= Judge;
          end

          // pd has been high for a cycle here, so a further pulse may start.
          default: begin
            if (blown) begin
              prog_done  <= 1'b1;
              vppdet_en  <= 1'b0;
              prog_busy  <= 1'b0;
              prog_state <= Off;
            end else if (pulses == 2'(MaxPulses)) begin
              prog_fail  <= 1'b1;
              vppdet_en  <= 1'b0;
              prog_busy  <= 1'b0;
              prog_state <= Off;
            end else begin
              pulses     <= pulses + 2'd1;
              pgm_q      <= target;
              count      <= 8'(PulseCycles - 1);
              prog_state <= Pulse;
            end
          end
        endcase
      end
    end

    assign read_hold = prog_busy;

    // CORE CONTROL
    // Only one machine is active at a time, and the idle one holds the resting levels, so the two are
    // merged with plain gates.
    assign pd     = read_pd & ~verify_power;
    assign sel    = read_sel | verify_sel;
    assign tap    = read_tap | verify_tap;
    assign srst   = read_srst & ~verify_release;
    assign strobe = read_strobe | verify_strobe;

    // PROGRAM LINES
    // vpp_ok gates pgm without the synchroniser, so a falling supply stops the driver in a gate delay
    // rather than two or three cycles later. The synchronised copy then ends the program. A dip too short
    // for the synchroniser to see stops the driver only while it lasts.
    assign pgm = pgm_q & {BITS{vpp_ok & pd}};

  end else begin : read_only

    assign read_hold    = 1'b0;
    assign pd           = read_pd;
    assign sel          = read_sel;
    assign tap          = read_tap;
    assign srst         = read_srst;
    assign strobe       = read_strobe;
    assign pgm          = '0;
    assign vppdet_en    = 1'b0;
    assign prog_busy    = 1'b0;
    assign prog_done    = 1'b0;
    assign prog_fail    = 1'b0;
    assign prog_refused = 1'b0;

  end

endmodule


// READ MACRO
module fuse_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       read,
    input  logic       dout,
    output logic       pd,
    output logic [7:0] sel,
    output logic [2:0] tap,
    output logic       srst,
    output logic       strobe,
    output logic [7:0] trim,
    output logic       valid
);

  fuse_seq_core #(
      .BITS(8)
  ) core (
      .clk,
      .rst_n,
      .mode,
      .read,
      .dout,
      .prog        (1'b0),
      .prog_addr   (3'd0),
      .prog_key    (8'd0),
      .vpp_ok      (1'b0),
      .pd,
      .sel,
      .tap,
      .srst,
      .strobe,
      .pgm         (),
      .vppdet_en   (),
      .trim,
      .valid,
      .prog_busy   (),
      .prog_done   (),
      .prog_fail   (),
      .prog_refused()
  );

endmodule


// PROGRAMMABLE BANK
module fuse_seq32 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic        read,
    input  logic        dout,
    input  logic        prog,
    input  logic [4:0]  prog_addr,
    input  logic [7:0]  prog_key,
    input  logic        vpp_ok,
    output logic        pd,
    output logic [31:0] sel,
    output logic [2:0]  tap,
    output logic        srst,
    output logic        strobe,
    output logic [31:0] pgm,
    output logic        vppdet_en,
    output logic [31:0] trim,
    output logic        valid,
    output logic        prog_busy,
    output logic        prog_done,
    output logic        prog_fail,
    output logic        prog_refused
);

  fuse_seq_core #(
      .BITS(32)
  ) core (
      .*
  );

endmodule
