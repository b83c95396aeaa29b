// The column ADC's logic: one shared Gray counter and one column's capture register. A start
// pulse runs the counter from 0 to 4095 (1023 in the 10-bit mode) while the ramp rises, and the
// column's twelve flip-flops, clocked by its comparator, keep the Gray code of the instant its
// output rises. After the count the code is converted to binary and presented with a valid pulse.
// A column whose comparator never rose during the count reads full scale.

`timescale 1ns / 1ps
`default_nettype none

module adc #(
  parameter int unsigned BITS      = 12,
  parameter int unsigned FAST_BITS = 10
) (
  input  logic            clk,    // count clock, 250 MHz
  input  logic            rst_n,
  input  logic            start,  // taken while ready; the count starts at the same edge
  input  logic            fast,   // with start: 1024 counts instead of 4096
  input  logic            cmp,    // the comparator's output, asynchronous to clk
  output logic            ready,
  output logic            valid,  // one cycle; code is held until the next valid
  output logic [BITS-1:0] code
);

  // Two flip-flops carry the column's capture flag into clk's domain, and one more cycle leaves
  // room for a capture taken just as arm fell.
  localparam int unsigned SYNC_CYC = 3;

  typedef enum logic [1:0] {
    StIdle,
    StCount,
    StSync
  } state_e;

  function automatic logic [BITS-1:0] to_gray(input logic [BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  // ---- Shared by every column: the count, its Gray bus and the conversion's control

  state_e          state_q;
  logic [BITS-1:0] bin_q, bin_d, last;
  logic [BITS-1:0] gray_q;   // from flip-flops, so exactly one bit moves at each edge
  logic            arm_q;    // captures are taken while this is high
  logic            take;
  logic            done_q;
  logic            fast_q;
  logic [1:0]      sync_q;

  assign last  = fast_q ? BITS'((1 << FAST_BITS) - 1) : '1;
  assign bin_d = bin_q + 1'b1;
  assign ready = (state_q == StIdle);
  assign take  = ready & start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= StIdle;
      bin_q   <= '0;
      gray_q  <= '0;
      arm_q   <= 1'b0;
      done_q  <= 1'b0;
      fast_q  <= 1'b0;
      sync_q  <= '0;
    end else begin
      done_q <= 1'b0;
      case (state_q)
        StIdle: if (take) begin
          state_q <= StCount;
          bin_q   <= '0;
          gray_q  <= '0;
          arm_q   <= 1'b1;
          fast_q  <= fast;
        end

        // The bus holds the last count after the end, so a late capture still reads full scale.
        StCount: begin
          if (bin_q == last) begin
            state_q <= StSync;
            arm_q   <= 1'b0;
            sync_q  <= 2'(SYNC_CYC - 1);
          end else begin
            bin_q  <= bin_d;
            gray_q <= to_gray(bin_d);
          end
        end

        StSync: begin
          if (sync_q == '0) begin
            state_q <= StIdle;
            done_q  <= 1'b1;
          end else begin
            sync_q <= sync_q - 1'b1;
          end
        end

        default: state_q <= StIdle;
      endcase
    end
  end

  // ---- One column: twelve flip-flops clocked by its comparator

  logic [BITS-1:0] gray_cap_q;
  logic            taken_q;       // toggles at the first capture of a conversion
  logic [1:0]      taken_sync_q;
  logic            was_q;         // taken_q before this conversion
  logic [BITS-1:0] bin, full;

  // Only the first rising edge of a conversion is kept, so a comparator that chatters at the
  // crossing reads its first code. arm_q and was_q are steady while the ramp runs.
  always_ff @(posedge cmp or negedge rst_n) begin
    if (!rst_n) begin
      gray_cap_q <= '0;
      taken_q    <= 1'b0;
    end else if (arm_q && (taken_q == was_q)) begin
      gray_cap_q <= gray_q;
      taken_q    <= ~was_q;
    end
  end

  // Nothing is captured between conversions, so the synchronized flag is steady at a start.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taken_sync_q <= '0;
      was_q        <= 1'b0;
    end else begin
      taken_sync_q <= {taken_sync_q[0], taken_q};
      if (take) was_q <= taken_sync_q[1];
    end
  end

  // Gray to binary
  for (genvar i = 0; i < BITS; i++) begin : g_bin
    assign bin[i] = ^gray_cap_q[BITS-1:i];
  end

  assign full = fast_q ? BITS'((1 << FAST_BITS) - 1) : '1;

  // gray_cap_q is steady by done_q, SYNC_CYC cycles after the count ended.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= done_q;
      if (done_q) code <= (taken_sync_q[1] != was_q) ? bin : full;
    end
  end

endmodule

`default_nettype wire
