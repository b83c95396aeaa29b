// The lavra-scan sequencer runs the frames (CRST, SMP, DRST) and the random-access reads
// (RSEL, CSEL) of the 16-pixel column, one operation at a time, with one more request waiting
// in a pending slot. It runs inside ngspice through d_cosim, so it has one input and one output
// vector. Every output is a register, and flush puts VRST at VAB for the first part of each reset.

`timescale 1ns / 1ps
`default_nettype none

module sequencer #(
  parameter int unsigned FLUSH_CYC     = 20, // DRST + CRST after reset, 400 ns (R1)
  parameter int unsigned CRST_CYC      = 10, // hold-cap reset, 200 ns
  parameter int unsigned GAP_CYC       = 2,  // break before make, 40 ns
  parameter int unsigned SMP_CYC       = 10, // charge share PD to HOLD, 200 ns
  parameter int unsigned DRST_CYC      = 20, // photodiode reset, 400 ns
  parameter int unsigned VAB_FLUSH_CYC = 8,  // VRST at VAB in the reset flush, 160 ns
  parameter int unsigned VAB_CRST_CYC  = 4,  // VRST at VAB in CRST, 80 ns
  parameter int unsigned VAB_DRST_CYC  = 8,  // VRST at VAB in DRST, 160 ns
  parameter int unsigned LEAD_CYC      = 5,  // RSEL up before CSEL, 100 ns
  parameter int unsigned SETTLE_CYC    = 8,  // CSEL up to valid, 150 ns rounded up
  parameter int unsigned CSEL_CYC      = 10, // CSEL width, 200 ns
  parameter int unsigned LAG_CYC       = 1   // RSEL down after CSEL, 20 ns
) (
  input  logic [7:0]  in_i,  // {addr[3:0], rd, frame, rst_n, clk}
  output logic [22:0] out_o  // {flush, valid, ready, csel, rsel[15:0], smp, crst, drst}
);

  // Every count is 1..63 cycles, SETTLE_CYC < CSEL_CYC, and each VAB count is at most its phase.
  localparam int unsigned CNT_W = 6;

  typedef enum logic [3:0] {
    StReset,  // rst_n low, or not yet through the synchronizer
    StFlush,  // DRST + CRST after reset
    StIdle,
    StCrst,
    StGap1,
    StSmp,
    StGap2,
    StDrst,
    StLead,   // RSEL alone
    StSettle, // RSEL + CSEL, OUT settling
    StValid,  // RSEL + CSEL + valid
    StLag     // RSEL alone after CSEL
  } state_e;

  logic             clk, rst_n, frame, rd;
  logic [3:0]       addr;
  assign clk   = in_i[0];
  assign rst_n = in_i[1];
  assign frame = in_i[2];
  assign rd    = in_i[3];
  assign addr  = in_i[7:4];

  // Reset is asserted at once and released two edges later.
  logic [1:0] rst_sync_q;
  logic       run;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync_q <= 2'b00;
    else        rst_sync_q <= {rst_sync_q[0], 1'b1};
  end
  assign run = rst_sync_q[1];

  state_e           state_q, state_d;
  logic [CNT_W-1:0] cnt_q, cnt_d;        // cycles left in this state, minus one
  logic [3:0]       row_q, row_d;        // row of the read that runs
  logic             slot_q, slot_d;      // the pending slot is full
  logic             slot_frame_q, slot_frame_d; // it holds a frame (else a read)
  logic [3:0]       slot_row_q, slot_row_d;     // row of the read it holds
  logic [22:0]      out_q, out_d;

  // Requests taken at a rising edge with ready high
  logic ready, take_frame, take_rd, take, start_now, last;
  assign ready      = out_q[20];
  assign take_frame = ready & frame;
  assign take_rd    = ready & rd & ~frame;  // frame goes first
  assign take       = take_frame | take_rd;
  assign start_now  = (state_q == StIdle) & ~slot_q;
  assign last       = (cnt_q == '0);

  always_comb begin
    state_d      = state_q;
    cnt_d        = last ? cnt_q : cnt_q - 1'b1;
    row_d        = row_q;
    slot_d       = slot_q;
    slot_frame_d = slot_frame_q;
    slot_row_d   = slot_row_q;

    case (state_q)
      StReset: begin
        if (run) begin
          state_d = StFlush;
          cnt_d   = CNT_W'(FLUSH_CYC - 1);
        end
      end
      StFlush: if (last) state_d = StIdle;
      StIdle: begin
        // The waiting request starts after one idle cycle with every control low, so the
        // RSEL of two reads never overlap.
        if (slot_q) begin
          slot_d = 1'b0;
          if (slot_frame_q) begin
            state_d = StCrst;
            cnt_d   = CNT_W'(CRST_CYC - 1);
          end else begin
            state_d = StLead;
            cnt_d   = CNT_W'(LEAD_CYC - 1);
            row_d   = slot_row_q;
          end
        end else if (take_frame) begin
          state_d = StCrst;
          cnt_d   = CNT_W'(CRST_CYC - 1);
        end else if (take_rd) begin
          state_d = StLead;
          cnt_d   = CNT_W'(LEAD_CYC - 1);
          row_d   = addr;
        end
      end

      // Frame
      StCrst: if (last) begin
        state_d = StGap1;
        cnt_d   = CNT_W'(GAP_CYC - 1);
      end
      StGap1: if (last) begin
        state_d = StSmp;
        cnt_d   = CNT_W'(SMP_CYC - 1);
      end
      StSmp: if (last) begin
        state_d = StGap2;
        cnt_d   = CNT_W'(GAP_CYC - 1);
      end
      StGap2: if (last) begin
        state_d = StDrst;
        cnt_d   = CNT_W'(DRST_CYC - 1);
      end
      StDrst: if (last) state_d = StIdle;

      // Read
      StLead: if (last) begin
        state_d = StSettle;
        cnt_d   = CNT_W'(SETTLE_CYC - 1);
      end
      StSettle: if (last) begin
        state_d = StValid;
        cnt_d   = CNT_W'(CSEL_CYC - SETTLE_CYC - 1);
      end
      StValid: if (last) begin
        state_d = StLag;
        cnt_d   = CNT_W'(LAG_CYC - 1);
      end
      StLag: if (last) state_d = StIdle;

      default: begin
        state_d = StReset;
        cnt_d   = '0;
      end
    endcase

    // A request that cannot start at once waits in the slot. It was empty, since ready was high.
    if (take && !start_now) begin
      slot_d       = 1'b1;
      slot_frame_d = take_frame;
      slot_row_d   = take_frame ? 4'd0 : addr;
    end

    // Outputs of the next state
    out_d     = '0;
    out_d[0]  = (state_d == StFlush) | (state_d == StDrst);
    out_d[1]  = (state_d == StFlush) | (state_d == StCrst);
    out_d[2]  = (state_d == StSmp);
    if ((state_d == StLead) | (state_d == StSettle) | (state_d == StValid) |
        (state_d == StLag)) begin
      out_d[3 +: 16] = 16'd1 << row_d;
    end
    out_d[19] = (state_d == StSettle) | (state_d == StValid);
    out_d[20] = (state_d != StReset) & (state_d != StFlush) & ~slot_d;
    out_d[21] = (state_d == StValid);
    out_d[22] = ((state_d == StFlush) & (cnt_d >= CNT_W'(FLUSH_CYC - VAB_FLUSH_CYC))) |
                ((state_d == StCrst)  & (cnt_d >= CNT_W'(CRST_CYC - VAB_CRST_CYC))) |
                ((state_d == StDrst)  & (cnt_d >= CNT_W'(DRST_CYC - VAB_DRST_CYC)));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= StReset;
      cnt_q        <= '0;
      row_q        <= '0;
      slot_q       <= 1'b0;
      slot_frame_q <= 1'b0;
      slot_row_q   <= '0;
      out_q        <= '0;
    end else begin
      state_q      <= state_d;
      cnt_q        <= cnt_d;
      row_q        <= row_d;
      slot_q       <= slot_d;
      slot_frame_q <= slot_frame_d;
      slot_row_q   <= slot_row_d;
      out_q        <= out_d;
    end
  end

  assign out_o = out_q;

endmodule

`default_nettype wire
