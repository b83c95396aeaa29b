// lavra-scan sequencer: runs the frames (CRST, SMP, DRST) and the random-access reads
// (RSEL[addr], CSEL) of the 16-row pixel column. It runs inside ngspice through d_cosim
// (Icarus), so it has one input and one output vector; spice/sequencer.spice wraps it.
//
// Bit maps (architecture.md "Bit maps", plus ready and valid):
//   in_i[0] clk (50 MHz)   in_i[1] rst_n   in_i[2] frame   in_i[3] rd   in_i[7:4] addr[3:0]
//   out_o[0] drst   out_o[1] crst   out_o[2] smp   out_o[3+k] rsel[k] (k = 0..15)
//   out_o[19] csel  out_o[20] ready  out_o[21] valid
// Every output is a register (no decode glitches reach the level shifters).
//
// Host protocol
//   Requests. frame and rd (with addr) are levels, sampled at the rising clk edge; the host
//   changes them away from that edge (the benches use the falling edge). ready is a
//   registered output. At a rising edge where ready is high:
//     - frame high: one frame is accepted, and rd is not accepted at that edge;
//     - frame low, rd high: one read of row addr is accepted, and addr is latched.
//   At an edge where ready is low, nothing is accepted and nothing is stored: frame and rd
//   are ignored there. So a request is accepted exactly at an edge where ready is high and it
//   is frame, or it is rd with frame low; the host sees that from ready and its own inputs.
//   The host holds a request until the edge that accepts it and drops it before the next
//   edge (a level held over two accepting edges is two requests). A rd asserted together
//   with frame is therefore refused at that edge, and the host keeps rd (and addr) up until
//   a later accepting edge takes it: the frame goes first, the read follows it.
//   A request that was accepted is never dropped; only rst_n low discards it.
//   Engine and slot. One operation runs at a time, and at most one accepted request waits
//   in a one-slot pending register. A request accepted while the engine is idle and the slot
//   empty starts at that edge; any other accepted request goes into the slot. ready is low
//   while the slot is full, under reset and during the reset flush, and high otherwise.
//   The slot's request starts one clock cycle after the running one ends (every control is
//   low for that cycle, so the RSEL of two reads never overlap); requests run in the order
//   they were accepted, and a read returns the row latched when it was accepted.
//   Interlocks (they follow from one operation at a time): CRST never with SMP, SMP never with
//   DRST, no RSEL from CRST to the end of the frame (a read asked then waits in the slot),
//   and a frame asked during a read waits in the slot.
//   Reset. rst_n low clears every register at once, so every output (ready and valid too)
//   is low. After rst_n rises (through a two-flop synchronizer) DRST and CRST flush together
//   for FLUSH_CYC cycles (design review R1: the first SMP never shares an un-reset
//   photodiode); ready rises when the flush ends.
//
// Timing, in cycles of the 20 ns clock (edge 0 = the edge at which the operation starts):
//   Frame: CRST edges 0..10 (200 ns), gap 40 ns, SMP 12..22 (200 ns), gap 40 ns,
//          DRST 24..44 (400 ns); every control is low from edge 44, and the next
//          operation starts at edge 45 at the earliest.
//   Read:  RSEL[addr] 0..16; CSEL 5..15 (up 100 ns after RSEL, 200 ns wide); valid 13..15,
//          i.e. from the first edge at or after CSEL + 150 ns (CSEL + 160 ns) until CSEL
//          falls: OUT has settled (settle row: <= 150 ns) whenever valid is high, and the
//          host samples while valid is high (e.g. on the falling clk edge at CSEL + 190 ns).
//          RSEL falls one cycle after CSEL (edge 16); the next operation starts at edge 17
//          at the earliest.
//   Reset: the flush starts at the third rising edge after rst_n rises (two in the
//          synchronizer) and lasts FLUSH_CYC cycles; ready rises as DRST and CRST fall.

`timescale 1ns / 1ps
`default_nettype none

module sequencer #(
  parameter int unsigned FLUSH_CYC  = 20, // DRST + CRST after reset: 400 ns (R1)
  parameter int unsigned CRST_CYC   = 10, // hold-cap reset: 200 ns
  parameter int unsigned GAP_CYC    = 2,  // break before make, CRST-SMP and SMP-DRST: 40 ns
  parameter int unsigned SMP_CYC    = 10, // charge share PD -> HOLD: 200 ns
  parameter int unsigned DRST_CYC   = 20, // photodiode reset: 400 ns
  parameter int unsigned LEAD_CYC   = 5,  // RSEL up before CSEL: 100 ns
  parameter int unsigned SETTLE_CYC = 8,  // CSEL up to valid: 150 ns rounded up to the clock
  parameter int unsigned CSEL_CYC   = 10, // CSEL width: 200 ns, sample at its end
  parameter int unsigned LAG_CYC    = 1   // RSEL down after CSEL: 20 ns
) (
  input  logic [7:0]  in_i,
  output logic [21:0] out_o
);

  // Every count above is 1..CNT_MAX cycles, and SETTLE_CYC < CSEL_CYC.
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

  // Reset release synchronizer: assertion is asynchronous, release reaches the engine
  // two edges later.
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
  logic [21:0]      out_q, out_d;

  logic ready, take_frame, take_rd, take, start_now, last;
  assign ready      = out_q[20];
  assign take_frame = ready & frame;
  assign take_rd    = ready & rd & ~frame;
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
        if (slot_q) begin
          // The waiting request starts; the slot empties.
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

    // An accepted request that did not start at once waits in the slot (ready was high,
    // so the slot was empty).
    if (take && !start_now) begin
      slot_d       = 1'b1;
      slot_frame_d = take_frame;
      slot_row_d   = take_frame ? 4'd0 : addr;
    end

    // Outputs, registered with the state they belong to.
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
