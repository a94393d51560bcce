// Calibration runs of pithue_seq against a behavioural photodiode cycle.
`timescale 1ns / 1ps

module pithue_seq_tb;

  localparam real CLOCK_NS    = 200.0;  // 5 MHz
  localparam real CAP_X       = 1.0e-12;
  localparam real SWING       = 2.15;
  localparam real RESET_NS    = 500.0;  // T_c and comparator delays
  localparam real LIMIT_PCT   = 2.0;
  localparam int  SETTLE_TICKS = 38;

  // The behavioural macro's own charge and plate term. They differ from the RTL's
  // generated constants on purpose, and the sequencer gets them as parameters, so a
  // constant that the RTL ignores or scales wrongly fails the arithmetic check.
  localparam real NODE_A      = 25.0e-15;  // on A in T_u
  localparam real NODE_C      = 40.0e-15;  // on A and C in T_l
  localparam real PLATE       = 40.0e-15;  // on A and C in T_l of set 1
  localparam int  NODE_BITS   = 16;
  localparam int  BOTTOM_PLATE = int'(PLATE / CAP_X * 2.0 ** NODE_BITS);
  localparam int  NODE_UPPER   = int'(NODE_A / CAP_X * 2.0 ** NODE_BITS);
  localparam int  NODE_LOWER   = int'(NODE_C / CAP_X * 2.0 ** NODE_BITS);

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pwm = 1'b0;
  logic       cal_u, cal_l, done, valid;
  logic [9:0] code;

  // Lost light runs on a copy with 16-bit counters, because a 24-bit counter
  // takes 2^24 clocks to saturate (about 90 s of Icarus time per run).
  logic       narrow_run = 1'b0;
  logic       wide_cal_u, wide_cal_l, wide_done, wide_valid;
  logic       narrow_cal_u, narrow_cal_l, narrow_done, narrow_valid;
  logic [9:0] wide_code, narrow_code;

  pithue_seq #(.BOTTOM_PLATE(BOTTOM_PLATE), .NODE_UPPER(NODE_UPPER), .NODE_LOWER(NODE_LOWER)) dut (
    .clk, .rst_n(rst_n && !narrow_run), .pwm, .cal_u(wide_cal_u), .cal_l(wide_cal_l),
    .code(wide_code), .done(wide_done), .valid(wide_valid)
  );

  pithue_seq #(.COUNT_BITS(16), .BOTTOM_PLATE(BOTTOM_PLATE), .NODE_UPPER(NODE_UPPER),
               .NODE_LOWER(NODE_LOWER)) narrow (
    .clk, .rst_n(rst_n && narrow_run), .pwm, .cal_u(narrow_cal_u), .cal_l(narrow_cal_l),
    .code(narrow_code), .done(narrow_done), .valid(narrow_valid)
  );

  assign {cal_u, cal_l, code, done, valid} = narrow_run ?
      {narrow_cal_u, narrow_cal_l, narrow_code, narrow_done, narrow_valid} :
      {wide_cal_u, wide_cal_l, wide_code, wide_done, wide_valid};

  always #(CLOCK_NS / 2) clk = !clk;

  // PHOTODIODE CYCLE
  // Light is a factor per stage of the run: before set 1, set 1, park, set 2, after set 2.
  real  cap_upper, cap_lower, current_upper, current_lower;
  real  light [0:4];
  int   stage;
  event new_run;

  function automatic real upper_ns();
    real cap = cap_upper + NODE_A + (cal_u ? CAP_X : 0.0);
    return cap * SWING / (current_upper * light[stage]) * 1.0e9;
  endfunction

  function automatic real lower_ns();
    real cap = cap_lower + NODE_C + (cal_l ? CAP_X : 0.0) + (cal_u ? PLATE : 0.0);
    return cap * SWING / (current_lower * light[stage]) * 1.0e9;
  endfunction

  initial begin
    foreach (light[i]) light[i] = 1.0;
    stage = 0;
    cap_upper = 2.0e-12;
    cap_lower = 1.5e-12;
    current_upper = 20.0e-9;
    current_lower = 20.0e-9;
    forever begin
      pwm = 1'b0;
      #(RESET_NS);
      if (light[stage] == 0.0) @(new_run);
      else begin
        #(upper_ns());
        pwm = 1'b1;
        #(lower_ns());
      end
    end
  end

  always @(posedge cal_u) stage = 1;
  always @(negedge cal_u) stage = 2;
  always @(posedge cal_l) stage = 3;
  always @(negedge cal_l) stage = 4;

  // MONITORS
  int  failures = 0;
  int  falls;
  int  parked_falls;
  real parked_at;

  always @(negedge pwm) begin
    falls++;
    parked_falls++;
  end

  always @(posedge cal_u or posedge cal_l) begin
    if (cal_u && cal_l) begin
      $display("error: cal_u and cal_l high together at %0t", $time);
      failures++;
    end
    if (parked_falls < 1) begin
      $display("error: capacitor moved without a parked cycle at %0t", $time);
      failures++;
    end
  end

  always @(negedge cal_u or negedge cal_l) begin
    parked_falls = 0;
    parked_at = $realtime;
  end

  // A move lands in T_l, at least SETTLE_TICKS after pwm rises. A park on a
  // saturated count (the sequencer then goes to ABORT) may come at any time.
  real rose_at;

  always @(posedge pwm) rose_at = $realtime;

  always @(cal_u or cal_l) begin
    #0;
    if (rst_n && (narrow_run ? narrow.state : dut.state) != 2'd2 &&
        (!pwm || $realtime - rose_at < SETTLE_TICKS * CLOCK_NS)) begin
      $display("error: move %0.0f ns after pwm rose, pwm %0d, at %0t", $realtime - rose_at, pwm, $time);
      failures++;
    end
  end

  always @(posedge done)
    if (cal_u || cal_l || parked_at >= $realtime) begin
      $display("error: done rose before the capacitor was parked at %0t", $time);
      failures++;
    end

  // ARITHMETIC REFERENCE
  // The code from the counts that the sequencer holds, in real arithmetic
  real arithmetic_worst_lsb = 0.0;

  function automatic real exact_code();
    real upper1 = dut.n_u1, upper2 = dut.n_u2, upper3 = dut.n_u3;
    real lower1 = dut.n_l1, lower2 = dut.n_l2, lower3 = dut.n_l3;
    real excess_lower = lower2 * upper3 / upper2 - lower3;
    real excess_upper = upper1 * (lower3 + PLATE / CAP_X * excess_lower) / lower1 - upper3;
    return 512.0 * (upper3 / excess_upper - NODE_A / CAP_X) / (lower3 / excess_lower - NODE_C / CAP_X);
  endfunction

  // ONE CALIBRATION
  task automatic calibrate(input string name, input real upper, input real lower,
                           input real current, input real light_set1, input real light_set2,
                           input real light_set3, input bit expect_valid);
    real expected, error_pct, timeout_ns, exact, arithmetic_lsb;

    rst_n = 1'b0;
    narrow_run = !expect_valid;
    cap_upper = upper;
    cap_lower = lower;
    current_upper = current;
    current_lower = current;
    light[0] = 1.0;
    light[1] = light_set1;
    light[2] = 1.0;
    light[3] = light_set2;
    light[4] = light_set3;
    stage = 0;
    -> new_run;
    #(10 * CLOCK_NS);
    if (cal_u || cal_l || done) begin
      $display("error: %s: reset left cal_u, cal_l or done high", name);
      failures++;
    end
    falls = 0;
    parked_falls = 1;
    @(negedge clk) rst_n = 1'b1;

    // 30 of the slowest cycles, or a counter saturating
    timeout_ns = 30.0 * (RESET_NS + 1.0e9 * (upper + lower + 2.0 * CAP_X) * SWING / (0.9 * current));
    if (!expect_valid) timeout_ns += 1.1 * CLOCK_NS * 2.0 ** 16;
    fork
      begin : watch
        #(timeout_ns);
        $display("error: %s: no done within %0.0f us", name, timeout_ns / 1000.0);
        failures++;
      end
      @(posedge done) disable watch;
    join
    #(2 * CLOCK_NS);

    expected = 512.0 * upper / lower;
    error_pct = 100.0 * (code - expected) / expected;
    $display("%s_code = %0d", name, code);
    $display("%s_valid = %0d", name, valid);
    if (expect_valid) begin
      $display("%s_cycles = %0d", name, falls - 1);
      $display("%s_error_pct = %0.3f", name, error_pct);
      exact = exact_code();
      if (exact < 1022.5) begin
        arithmetic_lsb = code > exact ? code - exact : exact - code;
        if (arithmetic_lsb > arithmetic_worst_lsb) arithmetic_worst_lsb = arithmetic_lsb;
        if (arithmetic_lsb > 0.51) begin
          $display("error: %s: code %0d against %0.3f from the counts", name, code, exact);
          failures++;
        end
      end
      if (!valid || (error_pct > LIMIT_PCT) || (error_pct < -LIMIT_PCT) || falls != 29) begin
        $display("error: %s: code %0d against %0.1f, valid %0d, %0d cycles", name, code, expected, valid, falls - 1);
        failures++;
      end
    end else begin
      $display("%s_parked = %0d", name, !cal_u && !cal_l);
      if (valid || !done || cal_u || cal_l) begin
        $display("error: %s: valid %0d, done %0d, cal_u %0d, cal_l %0d", name, valid, done, cal_u, cal_l);
        failures++;
      end
    end
  endtask

  // RUNS
  real uppers [0:2];
  real lowers [0:2];

  initial begin
    uppers[0] = 1.6e-12;
    uppers[1] = 2.0e-12;
    uppers[2] = 2.4e-12;
    lowers[0] = 1.2e-12;
    lowers[1] = 1.5e-12;
    lowers[2] = 1.8e-12;

    calibrate("nominal", 2.0e-12, 1.5e-12, 20.0e-9, 1.0, 1.0, 1.0, 1'b1);
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        calibrate($sformatf("skew_u%0d_l%0d", i, j), uppers[i], lowers[j], 5.0e-9, 1.0, 1.0, 1.0, 1'b1);
    calibrate("dim_set1", 2.0e-12, 1.5e-12, 20.0e-9, 0.95, 1.0, 1.0, 1'b1);
    calibrate("dim_set2", 2.0e-12, 1.5e-12, 20.0e-9, 1.0, 0.95, 1.0, 1'b1);
    calibrate("bright_set3", 2.0e-12, 1.5e-12, 20.0e-9, 1.0, 1.0, 1.05, 1'b1);
    calibrate("lost_set1", 2.0e-12, 1.5e-12, 20.0e-9, 0.0, 1.0, 1.0, 1'b0);
    calibrate("lost_set2", 2.0e-12, 1.5e-12, 20.0e-9, 1.0, 0.0, 1.0, 1'b0);

    $display("arithmetic_error_lsb = %0.3f", arithmetic_worst_lsb);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "%0d failures", failures);
    $finish;
  end

endmodule
