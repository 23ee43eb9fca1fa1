// Sequencer that reads the eight trim fuses serially into the shadow register.
`timescale 1ns / 1ps

module fuse_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,     // 00 normal, 01 margin-low, 10 margin-high, 11 normal
    input  logic       read,
    input  logic       dout,
    output logic       pd,
    output logic [7:0] sel,
    output logic [2:0] tap,      // [0] margin-low, [1] normal, [2] margin-high
    output logic       srst,
    output logic       strobe,
    output logic [7:0] trim,
    output logic       valid
);

  localparam int WaitCycles = 40;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Bits,
    Load
  } state_t;

  state_t      state;
  logic [5:0]  wait_count;
  logic [2:0]  bit_index;
  logic [1:0]  phase;
  logic [7:0]  capture;
  logic        start_pending;
  logic [2:0]  read_sync;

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
      pd            <= 1'b1;
      sel           <= '0;
      tap           <= '0;
      srst          <= 1'b1;
      strobe        <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          if (start_pending || read_rise) begin
            start_pending <= 1'b0;
            tap           <= tap_of(mode);
            valid         <= 1'b0;
            pd            <= 1'b0;
            wait_count    <= WaitCycles[5:0] - 6'd1;
            state         <= Settle;
          end
        end

        Settle: begin
          if (wait_count == 0) begin
            bit_index <= '0;
            phase     <= '0;
            sel       <= 8'b0000_0001;
            srst      <= 1'b1;
            state     <= Bits;
          end else begin
            wait_count <= wait_count - 6'd1;
          end
        end

        Bits: begin
          phase <= phase + 2'd1;
          case (phase)
            2'd0: begin
              srst   <= 1'b0;
              strobe <= 1'b1;
            end
            2'd1: strobe <= 1'b1;
            2'd2: strobe <= 1'b0;
            default: begin
              // The latch closed a cycle ago, so dout is steady here.
              capture[bit_index] <= dout;
              srst               <= 1'b1;
              if (bit_index == 3'd7) begin
                sel   <= '0;
                state <= Load;
              end else begin
                sel       <= sel << 1;
                bit_index <= bit_index + 3'd1;
              end
            end
          endcase
        end

        default: begin
          trim  <= capture;
          valid <= 1'b1;
          pd    <= 1'b1;
          tap   <= '0;
          state <= Idle;
        end
      endcase
    end
  end

endmodule
