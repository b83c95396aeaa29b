// Icarus testbench of the column ADC's logic, for the adc row

`timescale 1ns / 1ps
`default_nettype none

module adc_tb;

  localparam int  BITS     = 12;
  localparam int  N_SLOW   = 4096;
  localparam int  N_FAST   = 1024;
  localparam int  LATENCY  = 4;     // valid, counted in cycles after the last count's edge
  localparam int  NEVER    = -1;
  localparam real T_CLK    = 4.0;   // 250 MHz

  logic            clk   = 1'b0;
  logic            rst_n = 1'b1;
  logic            start = 1'b0;
  logic            fast  = 1'b0;
  logic            cmp   = 1'b0;
  logic            ready, valid;
  logic [BITS-1:0] code;

  adc dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .fast  (fast),
    .cmp   (cmp),
    .ready (ready),
    .valid (valid),
    .code  (code)
  );

  always #(T_CLK / 2.0) clk = ~clk;   // rising edges at 2 ns + k 4 ns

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

  // Each output is tested alone: Icarus reads $isunknown of a concatenation as unknown.
  function automatic bit outputs_known();
    return !$isunknown(ready) && !$isunknown(valid) && !$isunknown(code);
  endfunction

  // ---------------------------------------------------------------- monitors
  // Every output is known at every falling edge, reset included.
  always @(negedge clk) check(outputs_known(), "outputs_known");

  // valid lasts one cycle
  int   valids = 0;
  logic valid_prev = 1'b0;
  always @(posedge clk) begin
    #0.5;
    if (valid && valid_prev) fail("valid_one_cycle");
    if (valid && !valid_prev) valids++;
    valid_prev = valid;
  end

  // The Gray bus moves by exactly one bit at each edge of a count, so a capture between two
  // codes reads one of them.
  logic [BITS-1:0] gray_prev = '0;
  bit              counting_prev = 1'b0;
  always @(posedge clk) begin
    #0.5;
    if (counting_prev && dut.arm_q) check($countones(dut.gray_q ^ gray_prev) == 1, "gray_one_bit");
    gray_prev     = dut.gray_q;
    counting_prev = dut.arm_q;
  end

  // ---------------------------------------------------------------- conversion
  // A start pulse at the edge t0; count k is on the bus from t0 + k T_CLK for one cycle. The
  // comparator rises at t0 + (flip + frac) T_CLK, frac being a share of the cycle, or never
  // (flip < 0), or before the start (high_before). A chatter adds a fall one and a half cycles
  // later and a second rise after chatter cycles.
  real t0;
  int  got;

  task automatic convert(input bit mode_fast, input int flip, input real frac, input bit high_before,
                         input int chatter, input string name);
    int  n, want, k;
    real t_valid;
    n      = mode_fast ? N_FAST : N_SLOW;
    want = (flip < 0 || flip >= n || high_before) ? n - 1 : flip;
    cmp    = high_before;
    check(ready, {name, "_ready_before"});
    @(negedge clk);
    start = 1'b1;
    fast  = mode_fast;
    @(posedge clk);
    t0 = $realtime;
    fork
      begin
        @(negedge clk);
        start = 1'b0;
        fast  = 1'b0;
        check(!ready, {name, "_busy"});
      end
      begin
        if (!high_before && flip >= 0) begin
          #((flip + frac) * T_CLK);
          cmp = 1'b1;
          if (chatter > 0) begin
            #(1.5 * T_CLK) cmp = 1'b0;
            #(chatter * T_CLK) cmp = 1'b1;
          end
        end
      end
      begin
        k = 0;
        while (!valid && k < n + 20) begin
          @(posedge clk);
          #0.5 k++;
        end
      end
    join
    t_valid = $realtime - 0.5;
    got = int'(code);
    check(valid, {name, "_valid_seen"});
    check((t_valid - t0) > (n + LATENCY - 0.5) * T_CLK && (t_valid - t0) < (n + LATENCY + 0.5) * T_CLK,
          {name, "_valid_latency"});
    if (got != want) begin
      fail({name, "_code"});
      $display("  %s: code %0d, expected %0d", name, got, want);
    end
    @(negedge clk);
    cmp = 1'b0;
    check(ready, {name, "_ready_after"});
  endtask

  // Fixed-seed sequence for the random flips
  int unsigned lcg = 32'd12345;
  function automatic int unsigned next_random();
    lcg = lcg * 32'd1103515245 + 32'd12345;
    return lcg >> 8;
  endfunction

  // ---------------------------------------------------------------- scenarios
  int flips_slow[] = '{0, 1, 2, 3, 7, 8, 255, 256, 1023, 1024, 2047, 2048, 3000, 4094, 4095};
  int flips_fast[] = '{0, 1, 2, 255, 511, 512, 1022, 1023};
  int valids_before;
  int flip;

  initial begin
    // Reset at power-up, before the first clock edge
    #0.5 rst_n = 1'b0;
    #0.5;
    check(outputs_known(), "reset_outputs_known");
    check(ready && !valid && code == '0, "reset_outputs_idle");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // 12 bits: flips at known counts, early and late in the cycle
    foreach (flips_slow[i])
      convert(1'b0, flips_slow[i], (i % 2) ? 0.75 : 0.25, 1'b0, 0, $sformatf("slow_flip_%0d", flips_slow[i]));
    repeat (10) begin
      flip = int'(next_random() % N_SLOW);
      convert(1'b0, flip, 0.5, 1'b0, 0, $sformatf("slow_random_%0d", flip));
    end
    convert(1'b0, NEVER, 0.0, 1'b0, 0, "slow_never_full_scale");

    // 10 bits
    foreach (flips_fast[i])
      convert(1'b1, flips_fast[i], (i % 2) ? 0.75 : 0.25, 1'b0, 0, $sformatf("fast_flip_%0d", flips_fast[i]));
    repeat (5) begin
      flip = int'(next_random() % N_FAST);
      convert(1'b1, flip, 0.5, 1'b0, 0, $sformatf("fast_random_%0d", flip));
    end
    convert(1'b1, NEVER, 0.0, 1'b0, 0, "fast_never_full_scale");

    // A flip after a conversion that captured must not leave its code to the next one
    convert(1'b0, 100, 0.25, 1'b0, 0, "slow_flip_before_never");
    convert(1'b0, NEVER, 0.0, 1'b0, 0, "slow_never_after_flip");
    convert(1'b1, 100, 0.25, 1'b0, 0, "fast_flip_before_never");
    convert(1'b1, NEVER, 0.0, 1'b0, 0, "fast_never_after_flip");

    // A flip in the first count, after a conversion that captured and after one that did not
    convert(1'b0, 0, 0.25, 1'b0, 0, "slow_flip_0_after_capture");
    convert(1'b0, NEVER, 0.0, 1'b0, 0, "slow_never_before_flip_0");
    convert(1'b0, 0, 0.75, 1'b0, 0, "slow_flip_0_after_never");
    convert(1'b1, 0, 0.25, 1'b0, 0, "fast_flip_0_after_capture");

    // A comparator already high at the start never rises: full scale
    convert(1'b0, 50, 0.25, 1'b1, 0, "slow_high_before_start");
    convert(1'b1, 50, 0.25, 1'b1, 0, "fast_high_before_start");

    // A comparator that chatters keeps its first code
    convert(1'b0, 500, 0.25, 1'b0, 8, "slow_chatter");
    convert(1'b1, 700, 0.75, 1'b0, 3, "fast_chatter");

    // A rise after the last count reads full scale
    convert(1'b1, N_FAST + 1, 0.25, 1'b0, 0, "fast_rise_after_count");

    // A start during a conversion is ignored
    valids_before = valids;
    fork
      convert(1'b0, 1234, 0.25, 1'b0, 0, "slow_start_while_busy");
      begin
        repeat (200) @(negedge clk);
        start = 1'b1;
        fast  = 1'b1;
        @(negedge clk);
        start = 1'b0;
        fast  = 1'b0;
      end
    join
    repeat (N_SLOW + 20) @(negedge clk);
    check(valids == valids_before + 1 && ready, "start_while_busy_ignored");

    // Reset in the middle of a count: outputs go idle at once, then a conversion runs as usual
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (300) @(negedge clk);
    cmp = 1'b1;
    repeat (5) @(negedge clk);
    #1 rst_n = 1'b0;
    #0.5 check(outputs_known() && ready && !valid && code == '0, "reset_mid_count_idle");
    cmp = 1'b0;
    repeat (3) @(negedge clk);
    check(outputs_known() && ready && !valid && code == '0, "reset_mid_count_stays_idle");
    rst_n = 1'b1;
    convert(1'b0, 777, 0.75, 1'b0, 0, "slow_after_reset");
    convert(1'b1, NEVER, 0.0, 1'b0, 0, "fast_never_after_reset");

    check(valids == 56, "valid_count");
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Watchdog: the scenarios take about 230 us.
  initial begin
    #1000000;
    fail("watchdog_timeout");
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

`default_nettype wire
