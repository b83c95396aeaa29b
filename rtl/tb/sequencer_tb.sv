// Icarus testbench of the lavra-scan sequencer, for the rtl row

`timescale 1ns / 1ps
`default_nettype none

module sequencer_tb;

  // Bit maps are written from the architecture, not taken from the RTL, so a swapped bit fails (R2).
  localparam int IN_W     = 15;
  localparam int OUT_W    = 23;
  localparam int I_CLK    = 0;
  localparam int I_RSTN   = 1;
  localparam int I_FRAME  = 2;
  localparam int I_RD     = 3;
  localparam int I_ADDR   = 4;   // addr[0..3] on bits 4..7
  localparam int I_OFFSET = 8;
  localparam int I_MODE   = 9;   // mode[0..1] on bits 9..10
  localparam int I_COUNT  = 11;  // count[0..3] on bits 11..14
  localparam int B_DRST  = 0;
  localparam int B_CRST  = 1;
  localparam int B_SMP   = 2;
  localparam int B_RSEL  = 3;   // rsel[k] on bit 3 + k
  localparam int B_CSEL  = 19;
  localparam int B_READY = 20;
  localparam int B_VALID = 21;
  localparam int B_FLUSH = 22;

  // Timing in ns
  localparam real T_CLK       = 20.0;
  localparam real T_FLUSH     = 400.0;
  localparam real T_CRST      = 200.0;
  localparam real T_GAP       = 40.0;
  localparam real T_SMP       = 200.0;
  localparam real T_DRST      = 400.0;
  localparam real T_VAB_FLUSH = 160.0;  // flush bit high in the reset flush
  localparam real T_VAB_CRST  = 80.0;   // flush bit high in a frame's CRST
  localparam real T_VAB_DRST  = 160.0;  // flush bit high in a frame's DRST
  localparam real T_LEAD      = 100.0;  // RSEL up to CSEL up
  localparam real T_SETTLE    = 150.0;  // CSEL up to OUT valid
  localparam real T_CSEL      = 200.0;
  localparam real T_LAG       = 20.0;   // CSEL down to RSEL down
  localparam real T_VALID     = 40.0;   // valid width, every mode
  localparam real T_SPACE     = 80.0;   // burst: valid rise to valid rise
  localparam real T_ROW       = 200.0;  // window: row cycle
  localparam real T_BREAK     = 20.0;   // window: no RSEL between rows
  localparam real T_ROW_VALID = 140.0;  // window: RSEL of a later row up to valid

  // Read modes on in[10:9]
  localparam int MODE_SINGLE = 0;
  localparam int MODE_BURST  = 1;
  localparam int MODE_WINDOW = 2;

  // Started operations as the monitor sees them: a read is its first row (0..15)
  localparam int OP_FRAME  = 16;
  localparam int OP_OFFSET = 17;

  // Accepted requests: kind * 10000 + samples or rows * 100 + row
  localparam int K_SINGLE = 0;
  localparam int K_BURST  = 1;
  localparam int K_WINDOW = 2;
  localparam int K_FRAME  = 3;
  localparam int K_OFFSET = 4;

  // Reset phase of a flush pulse
  localparam int PH_NONE  = 0;
  localparam int PH_FLUSH = 1;
  localparam int PH_CRST  = 2;
  localparam int PH_DRST  = 3;

  logic             clk   = 1'b0;
  logic             rst_n = 1'b1;
  logic             frame = 1'b0;
  logic             rd    = 1'b0;
  logic [3:0]       addr  = 4'd0;
  logic             offset = 1'b0;
  logic [1:0]       mode  = 2'd0;
  logic [3:0]       count = 4'd0;
  logic [IN_W-1:0]  in_v;
  logic [OUT_W-1:0] out_v;

  always_comb begin
    in_v                 = '0;
    in_v[I_CLK]          = clk;
    in_v[I_RSTN]         = rst_n;
    in_v[I_FRAME]        = frame;
    in_v[I_RD]           = rd;
    in_v[I_ADDR +: 4]    = addr;
    in_v[I_OFFSET]       = offset;
    in_v[I_MODE +: 2]    = mode;
    in_v[I_COUNT +: 4]   = count;
  end

  sequencer dut (
    .in_i  (in_v),
    .out_o (out_v)
  );

  always #(T_CLK / 2.0) clk = ~clk;   // rising edges at 10 ns + k 20 ns

  // ---------------------------------------------------------------- failures
  int failures = 0;
  int printed  = 0;

  task automatic fail(input string name);
    failures++;
    if (printed < 60) begin
      $display("FAIL %s at %0.1f ns", name, $realtime);
      printed++;
      if (printed == 60) $display("(further failures are counted, not printed)");
    end
  endtask

  task automatic check(input bit ok, input string name);
    if (!ok) fail(name);
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < 0.5) && (b - a < 0.5);
  endfunction

  function automatic int row_of(input logic [15:0] r);
    int k;
    row_of = -1;
    for (k = 0; k < 16; k++) if (r == (16'd1 << k)) row_of = k;
  endfunction

  function automatic logic [OUT_W-1:0] bit_of(input int b);
    return {{(OUT_W - 1){1'b0}}, 1'b1} << b;
  endfunction

  function automatic int op_code(input int kind, input int n, input int row);
    return kind * 10000 + n * 100 + row;
  endfunction

  function automatic int op_kind(input int op);
    return op / 10000;
  endfunction

  function automatic int op_n(input int op);
    return (op / 100) % 100;
  endfunction

  function automatic int op_row(input int op);
    return op % 100;
  endfunction

  // The request the host's inputs make, as the architecture defines it
  function automatic int request_op(input logic f, input logic o, input logic [1:0] m,
                                    input logic [3:0] c, input logic [3:0] a);
    int n;
    if (f) return o ? op_code(K_OFFSET, 1, 0) : op_code(K_FRAME, 1, 0);
    n = int'(c) + 1;
    if (m == 2'(MODE_BURST)) return op_code(K_BURST, (n > 8) ? 8 : n, int'(a));
    if (m == 2'(MODE_WINDOW)) return op_code(K_WINDOW, n, int'(a));
    return op_code(K_SINGLE, 1, int'(a));
  endfunction

  // ------------------------------------------- acceptance (the host-visible protocol)
  int exp_q[$];                 // accepted, not yet started (op_code)
  bit acc_frame_ev = 1'b0;      // a frame was accepted at the last rising edge
  bit acc_rd_ev    = 1'b0;      // a read was accepted at the last rising edge
  bit ready_at_edge = 1'b0;     // ready as the host saw it at the last rising edge

  // out_v read here is the value before the edge (the registers update after it).
  always @(posedge clk) begin
    acc_frame_ev  = 1'b0;
    acc_rd_ev     = 1'b0;
    ready_at_edge = out_v[B_READY];
    if (rst_n && out_v[B_READY] === 1'b1) begin
      if (frame) begin
        acc_frame_ev = 1'b1;
        exp_q.push_back(request_op(1'b1, offset, mode, count, addr));
      end else if (rd) begin
        acc_rd_ev = 1'b1;
        exp_q.push_back(request_op(1'b0, offset, mode, count, addr));
      end
    end
  end

  // ----------------------------------------------------------------- monitor
  int   ops_seen[$];            // started operations, in order
  logic [OUT_W-1:0] prev_out = '0;
  bit   armed = 1'b0;           // a reset was applied, outputs are defined
  bit   drst_since_reset = 1'b0;
  bit   flush_seen = 1'b0;
  bit   in_window = 1'b0;       // from CRST (an offset frame's DRST) up to SMP down
  bit   in_frame = 1'b0;        // from the frame's first edge to its DRST down
  bit   after_smp = 1'b0;       // the frame's DRST comes next
  bit   offset_drst = 1'b0;     // an offset frame's first DRST is high or just ended
  bit   valid_seen = 1'b0;
  bit   csel_seen = 1'b0;
  int   cur_row = -1;
  int   last_row = -1;
  int   last_valid_row = -1;
  real  t_flush_up = 0, t_crst_up = 0, t_crst_dn = 0, t_smp_up = 0, t_smp_dn = 0;
  real  t_drst_up = 0, t_drst_dn = 0, t_rsel_up = 0, t_rsel_dn = 0, t_csel_up = 0;
  real  t_csel_dn = 0, t_valid_up = 0;
  int   vab_phase = PH_NONE;    // phase of the flush pulse now high
  real  t_vab_up = 0;
  int   vab_pulses[4] = '{0, 0, 0, 0};  // flush pulses seen, by phase

  // The read that runs, from its first RSEL up to its last RSEL down
  bit   in_read = 1'b0;
  int   read_kind = K_SINGLE;
  int   read_n = 1;             // samples (burst) or rows (window) asked
  int   read_first = 0;
  int   read_rows = 0;          // RSEL rises so far
  int   read_valids = 0;        // valid rises so far
  int   modes_seen[5] = '{0, 0, 0, 0, 0};  // finished operations, by kind

  task automatic on_reset();
    exp_q.delete();             // rst_n discards accepted requests
    drst_since_reset = 1'b0;
    flush_seen = 1'b0;
    in_window = 1'b0;
    in_frame = 1'b0;
    after_smp = 1'b0;
    offset_drst = 1'b0;
    in_read = 1'b0;
    cur_row = -1;
    vab_phase = PH_NONE;
  endtask

  always @(negedge rst_n) begin
    on_reset();
    #0.5;
    check(out_v === '0, "outputs_low_at_once_under_rst_n");
  end

  // CSEL width of a read that ran to its end
  function automatic real csel_width(input int kind, input int n);
    if (kind == K_BURST)  return T_CSEL + (n - 1) * T_SPACE;
    if (kind == K_WINDOW) return T_CSEL + (n - 1) * T_ROW;
    return T_CSEL;
  endfunction

  // A started frame must be the request at the head of the queue
  task automatic frame_starts(input int kind, input real t);
    int e;
    check(!in_read, "frame_never_inside_a_read");
    in_frame = 1'b1;
    ops_seen.push_back(kind == K_OFFSET ? OP_OFFSET : OP_FRAME);
    if (exp_q.size() == 0) fail("op_without_accepted_request");
    else begin
      e = exp_q.pop_front();
      check(op_kind(e) == kind, kind == K_OFFSET ? "op_matches_accepted_request_offset_frame"
                                                 : "op_matches_accepted_request_frame");
    end
  endtask

  always @(out_v) begin : monitor
    logic [OUT_W-1:0] o, p;
    logic [15:0]      rs, rp;
    real              t;
    int               e;
    o = out_v;
    p = prev_out;
    prev_out = out_v;
    rs = o[B_RSEL +: 16];
    rp = p[B_RSEL +: 16];
    t = $realtime;
    if (!rst_n) begin
      if (armed) check(o === '0, "outputs_low_under_rst_n");
    end else if (armed) begin
      check(!$isunknown(o), "outputs_known");

      // Reset flush
      if (o[B_DRST] && o[B_CRST] && !p[B_DRST] && !p[B_CRST]) begin
        t_flush_up = t;
        flush_seen = 1'b1;
        check(o == (bit_of(B_DRST) | bit_of(B_CRST) | bit_of(B_FLUSH)), "flush_word_drst_crst_flush");
      end
      if (!o[B_DRST] && !o[B_CRST] && p[B_DRST] && p[B_CRST]) begin
        check(near(t - t_flush_up, T_FLUSH), "flush_400ns");
        drst_since_reset = 1'b1;
      end

      // Offset frame: DRST first, then CRST one gap after it with nothing in between
      if (o[B_DRST] && !p[B_DRST] && !o[B_CRST] && !after_smp) begin
        t_drst_up = t;
        offset_drst = 1'b1;
        in_window = 1'b1;
        drst_since_reset = 1'b1;
        frame_starts(K_OFFSET, t);
      end
      if (!o[B_DRST] && p[B_DRST] && !p[B_CRST] && offset_drst) begin
        t_drst_dn = t;
        check(near(t - t_drst_up, T_DRST), "offset_frame_drst_400ns");
      end

      // Frame
      if (o[B_CRST] && !p[B_CRST] && !o[B_DRST]) begin
        t_crst_up = t;
        if (offset_drst) begin
          check(!o[B_DRST] && near(t - t_drst_dn, T_GAP) && t_drst_dn > t_drst_up,
                "offset_frame_crst_40ns_after_its_drst");
          offset_drst = 1'b0;
        end else begin
          frame_starts(K_FRAME, t);
        end
        in_window = 1'b1;
      end
      if (!o[B_CRST] && p[B_CRST] && !p[B_DRST]) begin
        t_crst_dn = t;
        check(near(t - t_crst_up, T_CRST), "frame_crst_200ns");
      end
      if (o[B_SMP] && !p[B_SMP]) begin
        t_smp_up = t;
        check(drst_since_reset, "r1_drst_before_first_smp_after_reset");
        check(near(t - t_crst_dn, T_GAP), "frame_gap_crst_smp_40ns");
      end
      if (!o[B_SMP] && p[B_SMP]) begin
        t_smp_dn = t;
        in_window = 1'b0;
        after_smp = 1'b1;
        check(near(t - t_smp_up, T_SMP), "frame_smp_200ns");
      end
      if (o[B_DRST] && !p[B_DRST] && !o[B_CRST] && after_smp) begin
        t_drst_up = t;
        drst_since_reset = 1'b1;
        check(near(t - t_smp_dn, T_GAP), "frame_gap_smp_drst_40ns");
      end
      if (!o[B_DRST] && p[B_DRST] && !p[B_CRST] && after_smp) begin
        check(near(t - t_drst_up, T_DRST), "frame_drst_400ns");
        after_smp = 1'b0;
        in_frame = 1'b0;
        modes_seen[K_FRAME]++;
      end

      // Read: a new read starts on RSEL with CSEL low, a window's next row with CSEL high
      if (rs != 16'd0 && rp == 16'd0 && !p[B_CSEL]) begin
        t_rsel_up = t;
        cur_row = row_of(rs);
        valid_seen = 1'b0;
        csel_seen = 1'b0;
        check(!in_frame, "read_never_inside_a_frame");
        ops_seen.push_back(cur_row);
        in_read = 1'b1;
        read_rows = 1;
        read_valids = 0;
        read_kind = K_SINGLE;
        read_n = 1;
        read_first = cur_row;
        if (exp_q.size() == 0) fail("op_without_accepted_request");
        else begin
          e = exp_q.pop_front();
          check(op_kind(e) <= K_WINDOW, "op_matches_accepted_request_read");
          check(e % 100 == cur_row, "op_matches_accepted_request_read_row");
          if (op_kind(e) <= K_WINDOW) begin
            read_kind = op_kind(e);
            read_n = op_n(e);
          end
        end
      end
      if (rs != 16'd0 && rp == 16'd0 && p[B_CSEL]) begin
        check(read_kind == K_WINDOW && in_read, "rsel_under_csel_only_in_a_window");
        check(near(t - t_rsel_dn, T_BREAK), "window_break_before_make_20ns");
        check(near(t - t_rsel_up, T_ROW) || read_rows == 1, "window_row_cycle_200ns");
        t_rsel_up = t;
        cur_row = row_of(rs);
        check(cur_row == (read_first + read_rows) % 16, "window_rows_in_order");
        read_rows++;
        check(read_rows <= read_n, "window_no_row_past_its_count");
      end
      if (rs != 16'd0 && rp != 16'd0)
        check(rs == rp, "rsel_steady_during_read");
      if (o[B_CSEL] && !p[B_CSEL]) begin
        t_csel_up = t;
        csel_seen = 1'b1;
        check(near(t - t_rsel_up, T_LEAD), "read_rsel_to_csel_100ns");
      end
      if (o[B_VALID] && !p[B_VALID]) begin
        valid_seen = 1'b1;
        last_valid_row = row_of(rs);
        if (read_valids == 0)
          check((t - t_csel_up > T_SETTLE - 0.5) && (t - t_csel_up < T_SETTLE + T_CLK - 0.5),
                "read_valid_from_csel_150ns");
        else if (read_kind == K_BURST)
          check(near(t - t_valid_up, T_SPACE), "burst_valid_spacing_80ns");
        else if (read_kind == K_WINDOW) begin
          check(near(t - t_rsel_up, T_ROW_VALID), "window_valid_140ns_after_rsel");
          check(near(t - t_valid_up, T_ROW), "window_valid_spacing_200ns");
        end else
          fail("single_read_one_valid");
        check(read_kind != K_WINDOW || read_valids == read_rows - 1, "window_one_valid_per_row");
        t_valid_up = t;
        read_valids++;
      end
      if (!o[B_VALID] && p[B_VALID])
        check(near(t - t_valid_up, T_VALID), "valid_40ns");
      if (rs == 16'd0 && rp != 16'd0 && o[B_CSEL]) begin
        t_rsel_dn = t;
        check(p[B_VALID] && !o[B_VALID], "window_rsel_falls_with_valid");
      end
      if (!o[B_CSEL] && p[B_CSEL]) begin
        t_csel_dn = t;
        check(near(t - t_csel_up, csel_width(read_kind, read_n)), "read_csel_width");
        check(valid_seen, "read_valid_seen");
        check(read_valids == read_n, "read_valids_as_asked");
        check(read_rows == (read_kind == K_WINDOW ? read_n : 1), "read_rows_as_asked");
        check(!o[B_VALID] && p[B_VALID], "valid_falls_with_csel");
      end
      if (rs == 16'd0 && rp != 16'd0 && !o[B_CSEL]) begin
        check(csel_seen, "read_csel_seen");
        check(near(t - t_csel_dn, T_LAG), "read_rsel_lag_20ns");
        last_row = cur_row;
        cur_row = -1;
        in_read = 1'b0;
        modes_seen[read_kind]++;
      end

      // Flush bit edges and width
      if (o[B_FLUSH] && !p[B_FLUSH]) begin
        t_vab_up = t;
        check((o[B_CRST] && !p[B_CRST]) || (o[B_DRST] && !p[B_DRST]),
              "flush_rises_on_crst_or_drst_edge");
        if (o[B_DRST] && o[B_CRST]) vab_phase = PH_FLUSH;
        else if (o[B_CRST])         vab_phase = PH_CRST;
        else if (o[B_DRST])         vab_phase = PH_DRST;
        else                        vab_phase = PH_NONE;
      end
      if ((o[B_CRST] && !p[B_CRST]) || (o[B_DRST] && !p[B_DRST]))
        check(o[B_FLUSH] && !p[B_FLUSH], "crst_or_drst_rises_with_flush");
      if (!o[B_FLUSH] && p[B_FLUSH]) begin
        check(o[B_CRST] || o[B_DRST], "flush_falls_while_crst_or_drst_high");
        case (vab_phase)
          PH_FLUSH: check(near(t - t_vab_up, T_VAB_FLUSH), "flush_160ns_in_reset_flush");
          PH_CRST:  check(near(t - t_vab_up, T_VAB_CRST), "flush_80ns_in_frame_crst");
          PH_DRST:  check(near(t - t_vab_up, T_VAB_DRST), "flush_160ns_in_frame_drst");
          default: ;
        endcase
        vab_pulses[vab_phase]++;
        vab_phase = PH_NONE;
      end

      // Interlocks
      check(!(o[B_CRST] && o[B_SMP]), "crst_never_with_smp");
      check(!(o[B_SMP] && o[B_DRST]), "smp_never_with_drst");
      check(!((in_window || o[B_CRST] || o[B_SMP]) && rs != 16'd0), "no_rsel_during_crst_to_smp");
      check(!((o[B_CRST] || o[B_SMP] || o[B_DRST]) && (rs != 16'd0 || o[B_CSEL])),
            "no_rsel_or_csel_with_a_frame");
      check((rs & (rs - 16'd1)) == 16'd0, "one_rsel_at_most");
      check(!o[B_CSEL] || rs != 16'd0 || (in_read && read_kind == K_WINDOW),
            "csel_without_rsel_only_between_window_rows");
      check(!o[B_VALID] || (o[B_CSEL] && rs != 16'd0), "valid_only_with_csel_and_rsel");
      check(!(o[B_READY] && o[B_DRST] && o[B_CRST]), "ready_low_during_flush");
      check(!o[B_FLUSH] || o[B_CRST] || o[B_DRST], "flush_only_with_crst_or_drst");
      check(!(o[B_FLUSH] && o[B_SMP]), "flush_never_with_smp");
      check(!(o[B_FLUSH] && (rs != 16'd0 || o[B_CSEL])), "flush_never_with_rsel_or_csel");
    end
  end

  // Interlocks and reset at each falling edge
  always @(negedge clk) begin
    if (armed) begin
      if (!rst_n) begin
        check(out_v === '0, "outputs_low_under_rst_n");
      end else begin
        check(!$isunknown(out_v), "outputs_known");
        check(!(out_v[B_CRST] && out_v[B_SMP]), "crst_never_with_smp");
        check(!(out_v[B_SMP] && out_v[B_DRST]), "smp_never_with_drst");
        check(!((in_window || out_v[B_CRST] || out_v[B_SMP]) && out_v[B_RSEL +: 16] != 16'd0),
              "no_rsel_during_crst_to_smp");
        check(!out_v[B_FLUSH] || out_v[B_CRST] || out_v[B_DRST], "flush_only_with_crst_or_drst");
        check(!(out_v[B_FLUSH] && out_v[B_SMP]), "flush_never_with_smp");
        check(!(out_v[B_FLUSH] && (out_v[B_RSEL +: 16] != 16'd0 || out_v[B_CSEL])),
              "flush_never_with_rsel_or_csel");
        check(!((out_v[B_CRST] || out_v[B_SMP] || out_v[B_DRST]) &&
                (out_v[B_RSEL +: 16] != 16'd0 || out_v[B_CSEL])), "no_rsel_or_csel_with_a_frame");
      end
    end
  end

  // -------------------------------------------------------------- host model
  // Drives one request from a falling edge and holds it until an edge accepts it. Each request
  // clears only its own inputs, so requests driven from parallel branches do not disturb each other.
  task automatic host_request(input bit is_frame, input bit off, input int md, input int cnt,
                              input logic [3:0] row);
    int n;
    @(negedge clk);
    if (is_frame) begin
      frame  = 1'b1;
      offset = off;
    end else begin
      rd    = 1'b1;
      addr  = row;
      mode  = 2'(md);
      count = 4'(cnt);
    end
    n = 0;
    do begin
      @(posedge clk);
      #1;
      n++;
    end while (!(is_frame ? acc_frame_ev : acc_rd_ev) && n < 400);
    if (!(is_frame ? acc_frame_ev : acc_rd_ev))
      fail(is_frame ? "frame_request_accepted" : "read_request_accepted");
    @(negedge clk);
    if (is_frame) begin
      frame  = 1'b0;
      offset = 1'b0;
    end else begin
      rd    = 1'b0;
      mode  = 2'd0;
      count = 4'd0;
    end
  endtask

  task automatic host_frame();
    host_request(1'b1, 1'b0, 0, 0, 4'd0);
  endtask

  task automatic host_offset_frame();
    host_request(1'b1, 1'b1, 0, 0, 4'd0);
  endtask

  task automatic host_read(input logic [3:0] row);
    host_request(1'b0, 1'b0, MODE_SINGLE, 0, row);
  endtask

  task automatic host_burst(input logic [3:0] row, input int n);
    host_request(1'b0, 1'b0, MODE_BURST, n - 1, row);
  endtask

  task automatic host_window(input logic [3:0] first, input int n);
    host_request(1'b0, 1'b0, MODE_WINDOW, n - 1, first);
  endtask

  // Waits until everything accepted has run and the sequencer is idle with ready high.
  task automatic wait_idle(input string name);
    int n, quiet;
    n = 0;
    quiet = 0;
    while (quiet < 3 && n < 2000) begin
      @(negedge clk);
      n++;
      if (exp_q.size() == 0 && out_v == bit_of(B_READY)) quiet++;
      else quiet = 0;
    end
    check(quiet >= 3, name);
  endtask

  task automatic do_reset();
    @(negedge clk);
    #3;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    check(out_v === '0, "outputs_low_under_rst_n");
    check(!out_v[B_READY], "ready_low_under_rst_n");
    rst_n = 1'b1;
  endtask

  // Waits until (out_v & mask) == value, for at most tmax ns; a timeout fails `name` and
  // returns, so one broken behaviour does not stop the scenarios after it.
  task automatic wait_out(input logic [OUT_W-1:0] mask, input logic [OUT_W-1:0] value,
                          input real tmax, input string name);
    bit hit;
    hit = 1'b0;
    fork
      begin
        wait ((out_v & mask) === value);
        hit = 1'b1;
      end
      #(tmax);
    join_any
    disable fork;
    check(hit, name);
  endtask

  // ---------------------------------------------------------------- scenarios
  int mark;
  int k;
  logic [OUT_W-1:0] snap;

  initial begin : scenarios
    // Widths (R2)
    check($bits(dut.in_i) == 15, "width_in_15");
    check($bits(dut.out_o) == 23, "width_out_23");

    // Reset at start, outputs low at once
    #1 rst_n = 1'b0;
    armed = 1'b1;
    #1 check(out_v === '0, "outputs_low_at_once_under_rst_n");
    repeat (5) @(negedge clk);
    check(!out_v[B_READY], "ready_low_under_rst_n");

    // Frame at once after reset waits for the flush (R1)
    @(negedge clk);
    rst_n = 1'b1;
    mark = ops_seen.size();
    fork
      host_frame();
      begin
        // Output words in the flush, ready low
        wait_out(bit_of(B_DRST) | bit_of(B_CRST), bit_of(B_DRST) | bit_of(B_CRST), 2000, "flush_seen_after_reset");
        @(negedge clk);
        check(out_v == (bit_of(B_DRST) | bit_of(B_CRST) | bit_of(B_FLUSH)), "r2_word_flush");
        #200 check(out_v == (bit_of(B_DRST) | bit_of(B_CRST)), "r2_word_flush_after_vab");
        // Output words of the frame, early and mid-phase
        wait_out(bit_of(B_DRST) | bit_of(B_CRST), bit_of(B_CRST), 2000, "first_frame_crst_seen");
        #5 check(out_v == (bit_of(B_CRST) | bit_of(B_READY) | bit_of(B_FLUSH)), "r2_word_frame_crst_vab");
        #90 check(out_v == (bit_of(B_CRST) | bit_of(B_READY)), "r2_word_frame_crst");
        wait_out(bit_of(B_SMP), bit_of(B_SMP), 400, "first_frame_smp_seen");
        #95 check(out_v == (bit_of(B_SMP) | bit_of(B_READY)), "r2_word_frame_smp");
        wait_out(bit_of(B_DRST), bit_of(B_DRST), 400, "first_frame_drst_seen");
        #5 check(out_v == (bit_of(B_DRST) | bit_of(B_READY) | bit_of(B_FLUSH)), "r2_word_frame_drst_vab");
        #190 check(out_v == (bit_of(B_DRST) | bit_of(B_READY)), "r2_word_frame_drst");
      end
    join
    wait_idle("first_frame_completes");
    check(flush_seen, "r1_flush_after_reset");
    check(ops_seen.size() == mark + 1 && ops_seen[mark] == OP_FRAME, "first_frame_runs");

    // Read of row 5 from idle
    mark = ops_seen.size();
    fork
      host_read(4'd5);
      begin
        wait_out(bit_of(B_VALID), bit_of(B_VALID), 1000, "read5_valid_seen");
        #5 snap = out_v;
        check(snap == (bit_of(B_RSEL + 5) | bit_of(B_CSEL) | bit_of(B_READY) |
                       bit_of(B_VALID)), "r2_word_read_row5");
      end
    join
    wait_idle("read5_completes");
    check(ops_seen.size() == mark + 1 && ops_seen[mark] == 5, "read5_returns_row5");
    check(last_valid_row == 5, "read5_valid_on_row5");

    // Read asked during a frame
    mark = ops_seen.size();
    fork
      host_frame();
      begin
        wait_out(bit_of(B_DRST) | bit_of(B_CRST), bit_of(B_CRST), 2000, "frame_crst_seen");
        #65;
        host_read(4'd7);
        #1 check(!out_v[B_READY], "ready_low_while_slot_full");
        check(out_v[B_RSEL +: 16] == 16'd0, "read_in_frame_waits_no_rsel_yet");
      end
    join
    wait_idle("read_in_frame_completes");
    check(ops_seen.size() == mark + 2 && ops_seen[mark] == OP_FRAME && ops_seen[mark + 1] == 7,
          "read_in_frame_waits_then_row7");
    check(last_valid_row == 7, "read_in_frame_valid_on_row7");

    // Frame asked during a read
    mark = ops_seen.size();
    fork
      host_read(4'd3);
      begin
        wait_out(bit_of(B_RSEL + 3), bit_of(B_RSEL + 3), 1000, "read3_rsel_seen");
        #45;
        host_frame();
        #1 check(out_v[B_RSEL + 3] && !out_v[B_CRST], "frame_in_read_waits");
      end
    join
    wait_idle("frame_in_read_completes");
    check(ops_seen.size() == mark + 2 && ops_seen[mark] == 3 && ops_seen[mark + 1] == OP_FRAME,
          "frame_in_read_runs_after_read");

    // The review's case: frame at 0 ns, row 5 at 60 ns, row 2 at 420 ns. A host task asserts
    // on the falling edge after its delay, so #70 and #430 land 60 and 420 ns after the frame.
    mark = ops_seen.size();
    @(negedge clk);
    fork
      host_frame();
      begin
        #70;
        host_read(4'd5);
      end
      begin
        #430;
        host_read(4'd2);
      end
      begin
        #430;
        @(negedge clk);
        @(posedge clk);   // the first edge that sees rd for row 2
        #1 check(!ready_at_edge && !acc_rd_ev, "review_row2_refused_visibly_by_ready_low");
      end
    join
    wait_idle("review_case_completes");
    check(ops_seen.size() == mark + 3 && ops_seen[mark] == OP_FRAME && ops_seen[mark + 1] == 5 &&
          ops_seen[mark + 2] == 2, "review_case_served_in_turn");

    // One-cycle rd while ready is low
    mark = ops_seen.size();
    fork
      host_frame();
      begin
        wait_out(bit_of(B_DRST) | bit_of(B_CRST), bit_of(B_CRST), 2000, "frame_crst_seen");
        #25;
        host_read(4'd4);        // fills the slot
        @(negedge clk);
        rd   = 1'b1;            // one cycle, ready low
        addr = 4'd9;
        @(posedge clk);
        #1 check(!ready_at_edge && !acc_rd_ev, "refused_pulse_sees_ready_low");
        @(negedge clk);
        rd = 1'b0;
      end
    join
    wait_idle("refused_pulse_case_completes");
    check(ops_seen.size() == mark + 2 && ops_seen[mark] == OP_FRAME && ops_seen[mark + 1] == 4,
          "refused_pulse_not_served");

    // frame and rd together
    mark = ops_seen.size();
    @(negedge clk);
    frame = 1'b1;
    rd    = 1'b1;
    addr  = 4'd11;
    @(posedge clk);
    // frame started, rd not taken at this edge
    #1 check(out_v[B_CRST] && out_v[B_READY] && acc_frame_ev && !acc_rd_ev,
             "frame_first_when_both");
    @(negedge clk);
    frame = 1'b0;
    k = 0;
    while (!acc_rd_ev && k < 400) begin
      @(posedge clk);
      #1 k++;
    end
    check(acc_rd_ev, "rd_after_frame_accepted");
    @(negedge clk);
    rd = 1'b0;
    wait_idle("frame_and_rd_complete");
    check(ops_seen.size() == mark + 2 && ops_seen[mark] == OP_FRAME && ops_seen[mark + 1] == 11,
          "frame_then_read_row11");

    // Every row decodes to itself
    for (k = 0; k < 16; k++) begin
      mark = ops_seen.size();
      host_read(k[3:0]);
      wait_out(bit_of(B_VALID), bit_of(B_VALID), 1000, $sformatf("decode_row_%0d_valid_seen", k));
      #5 check(out_v[B_RSEL +: 16] == (16'd1 << k), $sformatf("decode_row_%0d", k));
      wait_idle($sformatf("decode_row_%0d_completes", k));
      check(ops_seen.size() == mark + 1 && ops_seen[mark] == k, $sformatf("decode_row_%0d_order", k));
    end

    // Burst of three on row 6: valid 40 ns every 80 ns under one CSEL
    mark = ops_seen.size();
    fork
      host_burst(4'd6, 3);
      begin
        wait_out(bit_of(B_VALID), bit_of(B_VALID), 1000, "burst6_valid_seen");
        #5 check(out_v == (bit_of(B_RSEL + 6) | bit_of(B_CSEL) | bit_of(B_READY) | bit_of(B_VALID)),
                 "word_burst_valid");
        #40 check(out_v == (bit_of(B_RSEL + 6) | bit_of(B_CSEL) | bit_of(B_READY)), "word_burst_space");
      end
    join
    wait_idle("burst6_completes");
    check(ops_seen.size() == mark + 1 && ops_seen[mark] == 6, "burst6_runs");

    // Burst of one reads like a single read; a count past eight is cut to eight
    host_burst(4'd1, 1);
    wait_idle("burst_of_one_completes");
    host_burst(4'd12, 8);
    wait_idle("burst_of_eight_completes");
    host_request(1'b0, 1'b0, MODE_BURST, 15, 4'd13);
    wait_idle("burst_count_cut_to_eight_completes");

    // Window of five from row 3, with CSEL alone between rows
    mark = ops_seen.size();
    fork
      host_window(4'd3, 5);
      begin
        wait_out(bit_of(B_VALID), bit_of(B_VALID), 1000, "window3_valid_seen");
        wait_out(bit_of(B_VALID), '0, 100, "window3_valid_falls");
        #5 check(out_v == (bit_of(B_CSEL) | bit_of(B_READY)), "word_window_break");
        #20 check(out_v == (bit_of(B_RSEL + 4) | bit_of(B_CSEL) | bit_of(B_READY)), "word_window_next_row");
      end
    join
    wait_idle("window3_completes");
    check(ops_seen.size() == mark + 1 && ops_seen[mark] == 3 && last_row == 7, "window3_rows_3_to_7");

    // Window of all sixteen rows from row 9 wraps past 15; a window of one is a single read
    host_window(4'd9, 16);
    wait_idle("window_of_sixteen_completes");
    check(last_row == 8, "window_of_sixteen_ends_on_row_8");
    host_window(4'd0, 1);
    wait_idle("window_of_one_completes");

    // Mode 3 reads as single, and the offset bit means nothing to a read
    mark = ops_seen.size();
    host_request(1'b0, 1'b0, 3, 5, 4'd14);
    wait_idle("mode3_completes");
    @(negedge clk);
    offset = 1'b1;
    host_read(4'd2);
    offset = 1'b0;
    wait_idle("read_with_offset_bit_completes");
    check(ops_seen.size() == mark + 2 && ops_seen[mark] == 14 && ops_seen[mark + 1] == 2,
          "mode3_and_offset_bit_read_single");

    // Offset frame: DRST with its flush, then straight away a frame
    mark = ops_seen.size();
    fork
      host_offset_frame();
      begin
        wait_out(bit_of(B_DRST), bit_of(B_DRST), 1000, "offset_frame_drst_seen");
        #5 check(out_v == (bit_of(B_DRST) | bit_of(B_READY) | bit_of(B_FLUSH)), "word_offset_drst_vab");
        #190 check(out_v == (bit_of(B_DRST) | bit_of(B_READY)), "word_offset_drst");
        #220 check(out_v == bit_of(B_READY), "word_offset_gap");
        #30 check(out_v == (bit_of(B_CRST) | bit_of(B_READY) | bit_of(B_FLUSH)), "word_offset_crst_vab");
      end
    join
    wait_idle("offset_frame_completes");
    check(ops_seen.size() == mark + 1 && ops_seen[mark] == OP_OFFSET, "offset_frame_runs");

    // Frame asked during a burst waits for its end
    mark = ops_seen.size();
    fork
      host_burst(4'd4, 8);
      begin
        wait_out(bit_of(B_VALID), bit_of(B_VALID), 1000, "burst4_valid_seen");
        host_frame();
        #1 check(!out_v[B_READY] && out_v[B_RSEL + 4] && !out_v[B_CRST], "frame_in_burst_waits");
      end
    join
    wait_idle("frame_in_burst_completes");
    check(ops_seen.size() == mark + 2 && ops_seen[mark] == 4 && ops_seen[mark + 1] == OP_FRAME,
          "frame_in_burst_runs_after_burst");

    // Frame asked during a window waits for its end
    mark = ops_seen.size();
    fork
      host_window(4'd10, 6);
      begin
        wait_out(bit_of(B_RSEL + 12), bit_of(B_RSEL + 12), 2000, "window10_row12_seen");
        host_frame();
        #1 check(!out_v[B_READY] && !out_v[B_CRST], "frame_in_window_waits");
      end
    join
    wait_idle("frame_in_window_completes");
    check(ops_seen.size() == mark + 2 && ops_seen[mark] == 10 && ops_seen[mark + 1] == OP_FRAME &&
          last_row == 15, "frame_in_window_runs_after_window");

    // Offset frame asked during a window waits, then a window asked during the offset frame
    mark = ops_seen.size();
    fork
      host_window(4'd14, 4);
      begin
        wait_out(bit_of(B_VALID), bit_of(B_VALID), 1000, "window14_valid_seen");
        host_offset_frame();
        wait_out(bit_of(B_DRST), bit_of(B_DRST), 2000, "offset_after_window_drst_seen");
        #65;
        host_window(4'd0, 16);
        #1 check(!out_v[B_READY] && out_v[B_RSEL +: 16] == 16'd0, "window_in_offset_frame_waits");
      end
    join
    wait_idle("offset_frame_in_window_completes");
    check(ops_seen.size() == mark + 3 && ops_seen[mark] == 14 && ops_seen[mark + 1] == OP_OFFSET &&
          ops_seen[mark + 2] == 0 && last_row == 15, "offset_frame_between_windows_in_turn");

    // Single read and burst asked during an offset frame wait, in turn
    mark = ops_seen.size();
    fork
      host_offset_frame();
      begin
        wait_out(bit_of(B_DRST), bit_of(B_DRST), 1000, "offset_drst_seen");
        host_read(4'd8);
        #1 check(!out_v[B_READY], "ready_low_with_read_waiting_in_offset_frame");
      end
    join
    host_burst(4'd11, 2);
    wait_idle("reads_in_offset_frame_complete");
    check(ops_seen.size() == mark + 3 && ops_seen[mark] == OP_OFFSET && ops_seen[mark + 1] == 8 &&
          ops_seen[mark + 2] == 11, "reads_in_offset_frame_wait");

    // Burst asked during a window, window during a burst, window during a window
    mark = ops_seen.size();
    fork
      host_window(4'd5, 3);
      begin
        wait_out(bit_of(B_CSEL), bit_of(B_CSEL), 1000, "window5_csel_seen");
        host_burst(4'd5, 4);
        wait_out({7'd0, 16'hffff} << B_RSEL, '0, 2000, "window5_ends");
        wait_out(bit_of(B_VALID), bit_of(B_VALID), 1000, "burst5_valid_seen");
        host_window(4'd1, 2);
        wait_out(bit_of(B_RSEL + 1), bit_of(B_RSEL + 1), 2000, "window1_seen");
        host_window(4'd7, 2);
      end
    join
    wait_idle("mixed_reads_complete");
    check(ops_seen.size() == mark + 4 && ops_seen[mark] == 5 && ops_seen[mark + 1] == 5 &&
          ops_seen[mark + 2] == 1 && ops_seen[mark + 3] == 7 && last_row == 8, "mixed_reads_in_turn");

    // frame with the offset bit and a window together: the offset frame is taken, the window
    // is not; rd stays high, so the window is taken once ready returns
    mark = ops_seen.size();
    @(negedge clk);
    frame  = 1'b1;
    offset = 1'b1;
    rd     = 1'b1;
    addr   = 4'd6;
    mode   = 2'(MODE_WINDOW);
    count  = 4'd2;
    @(posedge clk);
    #1 check(out_v[B_DRST] && acc_frame_ev && !acc_rd_ev, "offset_frame_first_when_both");
    @(negedge clk);
    frame  = 1'b0;
    offset = 1'b0;
    k = 0;
    while (!acc_rd_ev && k < 400) begin
      @(posedge clk);
      #1 k++;
    end
    check(acc_rd_ev, "window_after_offset_frame_accepted");
    @(negedge clk);
    rd    = 1'b0;
    mode  = 2'd0;
    count = 4'd0;
    wait_idle("offset_frame_and_window_complete");
    check(ops_seen.size() == mark + 2 && ops_seen[mark] == OP_OFFSET && ops_seen[mark + 1] == 6 &&
          last_row == 8, "offset_frame_then_window_6_to_8");

    // Reset mid-window with a frame waiting: both are dropped
    fork
      host_window(4'd2, 12);
      begin
        wait_out(bit_of(B_RSEL + 5), bit_of(B_RSEL + 5), 3000, "window2_row5_seen");
        host_frame();
      end
    join
    #37 rst_n = 1'b0;
    #1 check(out_v === '0, "reset_mid_window_outputs_low");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    mark = ops_seen.size();
    host_offset_frame();
    wait_idle("offset_frame_after_reset_completes");
    check(ops_seen.size() == mark + 1 && ops_seen[mark] == OP_OFFSET,
          "only_offset_frame_after_reset_mid_window");

    // Reset mid-SMP with a read waiting (R1)
    fork
      host_frame();
      begin
        wait_out(bit_of(B_DRST) | bit_of(B_CRST), bit_of(B_CRST), 2000, "frame_crst_seen");
        host_read(4'd6);
      end
    join
    wait_out(bit_of(B_SMP), bit_of(B_SMP), 2000, "smp_seen_before_second_reset");
    #47 rst_n = 1'b0;
    #1 check(out_v === '0, "reset_mid_frame_outputs_low");
    repeat (3) @(negedge clk);
    check(out_v === '0, "reset_mid_frame_outputs_stay_low");
    rst_n = 1'b1;
    mark = ops_seen.size();
    host_frame();
    wait_idle("frame_after_second_reset_completes");
    check(flush_seen, "r1_flush_after_second_reset");
    check(ops_seen.size() == mark + 1 && ops_seen[mark] == OP_FRAME,
          "only_new_frame_after_second_reset");

    // Reset while idle, then a read at once
    do_reset();
    mark = ops_seen.size();
    host_read(4'd15);
    wait_idle("read_after_third_reset_completes");
    check(ops_seen.size() == mark + 1 && ops_seen[mark] == 15, "read_after_reset_row15");

    check(exp_q.size() == 0, "no_accepted_request_lost");
    check(vab_pulses[PH_FLUSH] > 0 && vab_pulses[PH_CRST] > 0 && vab_pulses[PH_DRST] > 0,
          "flush_pulses_seen_in_every_phase");
    check(modes_seen[K_SINGLE] > 0 && modes_seen[K_BURST] > 0 && modes_seen[K_WINDOW] > 0 &&
          modes_seen[K_FRAME] > 0, "every_mode_seen");
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog: the scenarios take about 50 us.
  initial begin
    #400000;
    fail("watchdog_timeout");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

`default_nettype wire
