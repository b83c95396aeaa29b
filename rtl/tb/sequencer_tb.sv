// Icarus testbench of the lavra-scan sequencer, for the rtl row

`timescale 1ns / 1ps
`default_nettype none

module sequencer_tb;

  // Bit maps are written from the architecture, not taken from the RTL, so a swapped bit fails (R2).
  localparam int IN_W    = 8;
  localparam int OUT_W   = 23;
  localparam int I_CLK   = 0;
  localparam int I_RSTN  = 1;
  localparam int I_FRAME = 2;
  localparam int I_RD    = 3;
  localparam int I_ADDR  = 4;   // addr[0..3] on bits 4..7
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

  localparam int OP_FRAME = 16;      // queue code of a frame, a read is its row (0..15)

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
  logic [IN_W-1:0]  in_v;
  logic [OUT_W-1:0] out_v;

  always_comb begin
    in_v                 = '0;
    in_v[I_CLK]          = clk;
    in_v[I_RSTN]         = rst_n;
    in_v[I_FRAME]        = frame;
    in_v[I_RD]           = rd;
    in_v[I_ADDR +: 4]    = addr;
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

  // ------------------------------------------- acceptance (the host-visible protocol)
  int exp_q[$];                 // accepted, not yet started: OP_FRAME or a row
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
        exp_q.push_back(OP_FRAME);
      end else if (rd) begin
        acc_rd_ev = 1'b1;
        exp_q.push_back(int'(addr));
      end
    end
  end

  // ----------------------------------------------------------------- monitor
  int   ops_seen[$];            // started operations, in order
  logic [OUT_W-1:0] prev_out = '0;
  bit   armed = 1'b0;           // a reset was applied, outputs are defined
  bit   drst_since_reset = 1'b0;
  bit   flush_seen = 1'b0;
  bit   in_window = 1'b0;       // from CRST up to SMP down
  bit   valid_seen = 1'b0;
  bit   csel_seen = 1'b0;
  int   cur_row = -1;
  int   last_row = -1;
  int   last_valid_row = -1;
  real  t_flush_up = 0, t_crst_up = 0, t_crst_dn = 0, t_smp_up = 0, t_smp_dn = 0;
  real  t_drst_up = 0, t_rsel_up = 0, t_csel_up = 0, t_csel_dn = 0;
  int   vab_phase = PH_NONE;    // phase of the flush pulse now high
  real  t_vab_up = 0;
  int   vab_pulses[4] = '{0, 0, 0, 0};  // flush pulses seen, by phase

  task automatic on_reset();
    exp_q.delete();             // rst_n discards accepted requests
    drst_since_reset = 1'b0;
    flush_seen = 1'b0;
    in_window = 1'b0;
    cur_row = -1;
    vab_phase = PH_NONE;
  endtask

  always @(negedge rst_n) begin
    on_reset();
    #0.5;
    check(out_v === '0, "outputs_low_at_once_under_rst_n");
  end

  always @(out_v) begin : monitor
    logic [OUT_W-1:0] o, p;
    real              t;
    int               e;
    o = out_v;
    p = prev_out;
    prev_out = out_v;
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
      // Frame
      if (o[B_CRST] && !p[B_CRST] && !o[B_DRST]) begin
        t_crst_up = t;
        in_window = 1'b1;
        ops_seen.push_back(OP_FRAME);
        if (exp_q.size() == 0) fail("op_without_accepted_request");
        else begin
          e = exp_q.pop_front();
          check(e == OP_FRAME, "op_matches_accepted_request_frame");
        end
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
        check(near(t - t_smp_up, T_SMP), "frame_smp_200ns");
      end
      if (o[B_DRST] && !p[B_DRST] && !o[B_CRST]) begin
        t_drst_up = t;
        drst_since_reset = 1'b1;
        check(near(t - t_smp_dn, T_GAP), "frame_gap_smp_drst_40ns");
      end
      if (!o[B_DRST] && p[B_DRST] && !p[B_CRST]) begin
        check(near(t - t_drst_up, T_DRST), "frame_drst_400ns");
      end
      // Read
      if (o[B_RSEL +: 16] != 16'd0 && p[B_RSEL +: 16] == 16'd0) begin
        t_rsel_up = t;
        cur_row = row_of(o[B_RSEL +: 16]);
        valid_seen = 1'b0;
        csel_seen = 1'b0;
        ops_seen.push_back(cur_row);
        if (exp_q.size() == 0) fail("op_without_accepted_request");
        else begin
          e = exp_q.pop_front();
          check(e == cur_row, "op_matches_accepted_request_read_row");
        end
      end
      if (o[B_RSEL +: 16] != 16'd0 && p[B_RSEL +: 16] != 16'd0)
        check(o[B_RSEL +: 16] == p[B_RSEL +: 16], "rsel_steady_during_read");
      if (o[B_CSEL] && !p[B_CSEL]) begin
        t_csel_up = t;
        csel_seen = 1'b1;
        check(near(t - t_rsel_up, T_LEAD), "read_rsel_to_csel_100ns");
      end
      if (o[B_VALID] && !p[B_VALID]) begin
        valid_seen = 1'b1;
        last_valid_row = row_of(o[B_RSEL +: 16]);
        check((t - t_csel_up > T_SETTLE - 0.5) && (t - t_csel_up < T_SETTLE + T_CLK - 0.5),
              "read_valid_from_csel_150ns");
      end
      if (!o[B_CSEL] && p[B_CSEL]) begin
        t_csel_dn = t;
        check(near(t - t_csel_up, T_CSEL), "read_csel_200ns");
        check(valid_seen, "read_valid_seen");
        check(!o[B_VALID], "valid_falls_with_csel");
      end
      if (o[B_RSEL +: 16] == 16'd0 && p[B_RSEL +: 16] != 16'd0) begin
        check(csel_seen, "read_csel_seen");
        check(near(t - t_csel_dn, T_LAG), "read_rsel_lag_20ns");
        last_row = cur_row;
        cur_row = -1;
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
      check(!((in_window || o[B_CRST] || o[B_SMP]) && o[B_RSEL +: 16] != 16'd0),
            "no_rsel_during_crst_to_smp");
      check((o[B_RSEL +: 16] & (o[B_RSEL +: 16] - 16'd1)) == 16'd0, "one_rsel_at_most");
      check(!o[B_CSEL] || o[B_RSEL +: 16] != 16'd0, "csel_only_with_rsel");
      check(!o[B_VALID] || o[B_CSEL], "valid_only_with_csel");
      check(!(o[B_READY] && o[B_DRST] && o[B_CRST]), "ready_low_during_flush");
      check(!o[B_FLUSH] || o[B_CRST] || o[B_DRST], "flush_only_with_crst_or_drst");
      check(!(o[B_FLUSH] && o[B_SMP]), "flush_never_with_smp");
      check(!(o[B_FLUSH] && (o[B_RSEL +: 16] != 16'd0 || o[B_CSEL])), "flush_never_with_rsel_or_csel");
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
      end
    end
  end

  // -------------------------------------------------------------- host model
  // Drives one request from a falling edge and holds it until an edge accepts it.
  task automatic host_frame();
    int n;
    @(negedge clk);
    frame = 1'b1;
    n = 0;
    do begin
      @(posedge clk);
      #1;
      n++;
    end while (!acc_frame_ev && n < 400);
    if (!acc_frame_ev) fail("frame_request_accepted");
    @(negedge clk);
    frame = 1'b0;
  endtask

  task automatic host_read(input logic [3:0] row);
    int n;
    @(negedge clk);
    rd   = 1'b1;
    addr = row;
    n = 0;
    do begin
      @(posedge clk);
      #1;
      n++;
    end while (!acc_rd_ev && n < 400);
    if (!acc_rd_ev) fail("read_request_accepted");
    @(negedge clk);
    rd = 1'b0;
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
    check($bits(dut.in_i) == 8, "width_in_8");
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
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog: the scenarios take about 30 us.
  initial begin
    #200000;
    fail("watchdog_timeout");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

`default_nettype wire
