// The lavra-scan sequencer runs the frames (CRST, SMP, DRST) and the reads (RSEL, CSEL) of the
// 16-pixel column, one operation at a time, with one more request waiting in a pending slot.
// A read is a single sample, a burst of up to eight samples of one row, or a window of up to
// sixteen rows in turn under one CSEL; a frame may be an offset frame, which resets the
// photodiodes just before it samples them. It runs inside ngspice through d_cosim, so it has one
// input and one output vector, and every output is a register.
//
// | in_i   | signal      | | out_o   | signal    |
// |--------|-------------| |---------|-----------|
// | 0      | clk         | | 0       | drst      |
// | 1      | rst_n       | | 1       | crst      |
// | 2      | frame       | | 2       | smp       |
// | 3      | rd          | | 3 + k   | rsel[k]   |
// | 4..7   | addr[0..3]  | | 19      | csel      |
// | 8      | offset      | | 20      | ready     |
// | 9..10  | mode[0..1]  | | 21      | valid     |
// | 11..14 | count[0..3] | | 22      | flush     |
//
// offset goes with frame. mode and count go with rd and addr: mode 0 single, 1 burst of count + 1
// samples (at most 8), 2 window of count + 1 rows from addr (wrapping past 15 to 0), 3 single.
//
// | Operation    | Timing in 20 ns cycles                                                       |
// |--------------|------------------------------------------------------------------------------|
// | single       | RSEL, CSEL 5 later, valid 8 after CSEL for 2, CSEL 10 wide, RSEL 1 after it   |
// | burst of N   | as single, valid 2 wide every 4 cycles N times, CSEL 4N + 6 wide              |
// | window of C  | first row as single; each next row: 1 cycle without RSEL (CSEL held), then    |
// |              | RSEL 9 cycles with valid in the last 2, so 10 cycles a row; CSEL 10C wide     |
// | frame        | CRST 10, gap 2, SMP 10, gap 2, DRST 20                                       |
// | offset frame | DRST 20, gap 2, then a frame                                                 |
//
// The offset frame ends on the frame's own DRST, so the next integration starts from a reset
// photodiode as after any frame.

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
  parameter int unsigned VALID_CYC     = 2,  // valid width, 40 ns
  parameter int unsigned SPACE_CYC     = 4,  // burst sample spacing, 80 ns
  parameter int unsigned ROW_CYC       = 10, // window row cycle, 200 ns
  parameter int unsigned BREAK_CYC     = 1,  // window rows without RSEL, 20 ns
  parameter int unsigned LAG_CYC       = 1   // RSEL down after CSEL, 20 ns
) (
  input  logic [14:0] in_i,
  output logic [22:0] out_o
);

  // Every count is 1..63 cycles, SPACE_CYC > VALID_CYC, ROW_CYC > BREAK_CYC + VALID_CYC, and each
  // VAB count is at most its phase.
  localparam int unsigned CNT_W = 6;

  localparam logic [1:0] ModeBurst  = 2'd1;
  localparam logic [1:0] ModeWindow = 2'd2;

  typedef enum logic [4:0] {
    StReset,   // rst_n low, or not yet through the synchronizer
    StFlush,   // DRST + CRST after reset
    StIdle,
    StOffDrst, // offset frame: DRST before the frame
    StOffGap,
    StCrst,
    StGap1,
    StSmp,
    StGap2,
    StDrst,
    StLead,    // RSEL alone
    StSettle,  // RSEL + CSEL, OUT settling
    StValid,   // RSEL + CSEL + valid
    StSpace,   // burst: RSEL + CSEL between samples
    StBreak,   // window: CSEL alone between rows
    StRow,     // window: next row's RSEL + CSEL, OUT settling
    StLag      // RSEL alone after CSEL
  } state_e;

  logic       clk, rst_n, frame, rd, offset;
  logic [3:0] addr, count;
  logic [1:0] mode;
  assign clk    = in_i[0];
  assign rst_n  = in_i[1];
  assign frame  = in_i[2];
  assign rd     = in_i[3];
  assign addr   = in_i[7:4];
  assign offset = in_i[8];
  assign mode   = in_i[10:9];
  assign count  = in_i[14:11];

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
  logic [3:0]       row_q, row_d;        // row now read
  logic             window_q, window_d;  // the read steps through rows (else it repeats samples)
  logic [3:0]       left_q, left_d;      // samples or rows still to come after this one
  logic             slot_q, slot_d;      // the pending slot is full
  logic             slot_frame_q, slot_frame_d;   // it holds a frame (else a read)
  logic             slot_offset_q, slot_offset_d; // the frame is an offset frame
  logic             slot_window_q, slot_window_d;
  logic [3:0]       slot_row_q, slot_row_d;
  logic [3:0]       slot_left_q, slot_left_d;
  logic [22:0]      out_q, out_d;

  // Requests taken at a rising edge with ready high
  logic ready, take_frame, take_rd, take, start_now, last;
  assign ready      = out_q[20];
  assign take_frame = ready & frame;
  assign take_rd    = ready & rd & ~frame;  // a read asked with a frame is not taken
  assign take       = take_frame | take_rd;
  assign start_now  = (state_q == StIdle) & ~slot_q;
  assign last       = (cnt_q == '0);

  // Read request decoded: a burst past eight samples is cut to eight
  logic       req_window;
  logic [3:0] req_left;
  always_comb begin
    req_window = (mode == ModeWindow);
    case (mode)
      ModeBurst:  req_left = (count > 4'd7) ? 4'd7 : count;
      ModeWindow: req_left = count;
      default:    req_left = '0;
    endcase
  end

  // Next request to start: the waiting one, else the one taken now
  logic       next_frame, next_offset, next_window;
  logic [3:0] next_row, next_left;
  always_comb begin
    if (slot_q) begin
      next_frame  = slot_frame_q;
      next_offset = slot_offset_q;
      next_window = slot_window_q;
      next_row    = slot_row_q;
      next_left   = slot_left_q;
    end else begin
      next_frame  = take_frame;
      next_offset = offset;
      next_window = req_window;
      next_row    = addr;
      next_left   = req_left;
    end
  end

  always_comb begin
    state_d       = state_q;
    cnt_d         = last ? cnt_q : cnt_q - 1'b1;
    row_d         = row_q;
    window_d      = window_q;
    left_d        = left_q;
    slot_d        = slot_q;
    slot_frame_d  = slot_frame_q;
    slot_offset_d = slot_offset_q;
    slot_window_d = slot_window_q;
    slot_row_d    = slot_row_q;
    slot_left_d   = slot_left_q;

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
        if (slot_q || take) begin
          slot_d = 1'b0;
          if (next_frame && next_offset) begin
            state_d = StOffDrst;
            cnt_d   = CNT_W'(DRST_CYC - 1);
          end else if (next_frame) begin
            state_d = StCrst;
            cnt_d   = CNT_W'(CRST_CYC - 1);
          end else begin
            state_d  = StLead;
            cnt_d    = CNT_W'(LEAD_CYC - 1);
            row_d    = next_row;
            window_d = next_window;
            left_d   = next_left;
          end
        end
      end

      // Offset frame: the photodiodes are reset 40 ns before the frame and integrate until SMP ends
      StOffDrst: if (last) begin
        state_d = StOffGap;
        cnt_d   = CNT_W'(GAP_CYC - 1);
      end
      StOffGap: if (last) begin
        state_d = StCrst;
        cnt_d   = CNT_W'(CRST_CYC - 1);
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
        cnt_d   = CNT_W'(VALID_CYC - 1);
      end
      StValid: if (last) begin
        if (left_q == '0) begin
          state_d = StLag;
          cnt_d   = CNT_W'(LAG_CYC - 1);
        end else if (window_q) begin
          state_d = StBreak;
          cnt_d   = CNT_W'(BREAK_CYC - 1);
          left_d  = left_q - 1'b1;
        end else begin
          state_d = StSpace;
          cnt_d   = CNT_W'(SPACE_CYC - VALID_CYC - 1);
          left_d  = left_q - 1'b1;
        end
      end
      StSpace: if (last) begin
        state_d = StValid;
        cnt_d   = CNT_W'(VALID_CYC - 1);
      end
      StBreak: if (last) begin
        state_d = StRow;
        cnt_d   = CNT_W'(ROW_CYC - BREAK_CYC - VALID_CYC - 1);
        row_d   = row_q + 1'b1;
      end
      StRow: if (last) begin
        state_d = StValid;
        cnt_d   = CNT_W'(VALID_CYC - 1);
      end
      StLag: if (last) state_d = StIdle;

      default: begin
        state_d = StReset;
        cnt_d   = '0;
      end
    endcase

    // A request that cannot start at once waits in the slot. It was empty, since ready was high.
    if (take && !start_now) begin
      slot_d        = 1'b1;
      slot_frame_d  = take_frame;
      slot_offset_d = take_frame & offset;
      slot_window_d = ~take_frame & req_window;
      slot_row_d    = take_frame ? 4'd0 : addr;
      slot_left_d   = take_frame ? 4'd0 : req_left;
    end

    // Outputs of the next state
    out_d     = '0;
    out_d[0]  = (state_d == StFlush) | (state_d == StOffDrst) | (state_d == StDrst);
    out_d[1]  = (state_d == StFlush) | (state_d == StCrst);
    out_d[2]  = (state_d == StSmp);
    if ((state_d == StLead) | (state_d == StSettle) | (state_d == StValid) |
        (state_d == StSpace) | (state_d == StRow) | (state_d == StLag)) begin
      out_d[3 +: 16] = 16'd1 << row_d;
    end
    out_d[19] = (state_d == StSettle) | (state_d == StValid) | (state_d == StSpace) |
                (state_d == StBreak) | (state_d == StRow);
    out_d[20] = (state_d != StReset) & (state_d != StFlush) & ~slot_d;
    out_d[21] = (state_d == StValid);
    out_d[22] = ((state_d == StFlush) & (cnt_d >= CNT_W'(FLUSH_CYC - VAB_FLUSH_CYC))) |
                ((state_d == StCrst)  & (cnt_d >= CNT_W'(CRST_CYC - VAB_CRST_CYC))) |
                (((state_d == StDrst) | (state_d == StOffDrst)) &
                 (cnt_d >= CNT_W'(DRST_CYC - VAB_DRST_CYC)));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= StReset;
      cnt_q         <= '0;
      row_q         <= '0;
      window_q      <= 1'b0;
      left_q        <= '0;
      slot_q        <= 1'b0;
      slot_frame_q  <= 1'b0;
      slot_offset_q <= 1'b0;
      slot_window_q <= 1'b0;
      slot_row_q    <= '0;
      slot_left_q   <= '0;
      out_q         <= '0;
    end else begin
      state_q       <= state_d;
      cnt_q         <= cnt_d;
      row_q         <= row_d;
      window_q      <= window_d;
      left_q        <= left_d;
      slot_q        <= slot_d;
      slot_frame_q  <= slot_frame_d;
      slot_offset_q <= slot_offset_d;
      slot_window_q <= slot_window_d;
      slot_row_q    <= slot_row_d;
      slot_left_q   <= slot_left_d;
      out_q         <= out_d;
    end
  end

  assign out_o = out_q;

endmodule

`default_nettype wire
