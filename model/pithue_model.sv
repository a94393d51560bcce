// Real-number model of pithue, with the sequencer RTL in the loop.
`timescale 1s / 1fs

module pithue_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        c_u,    // photodiode upper junction, A to C (F)
  input  real        c_l,    // photodiode lower junction, C to vss (F)
  input  real        i_u,    // upper photocurrent (A)
  input  real        i_l,    // lower photocurrent (A)
  output logic       pwm,
  output logic [9:0] code,
  output logic       done,
  output logic       valid
);

  localparam int MAX_POINTS = 32;

  // BLOCK PARAMETERS
  real vdd, v_hi, v_lo;
  real c_a, c_c, c_a_tl, c_x_u, c_x_l, c_plate;
  real i_leak_a, i_leak_c;
  real a_start, c_start, t_reset, t_hold;
  int  delay_points;
  real delay_slopes [MAX_POINTS];
  real delay_a [MAX_POINTS];
  real delay_c [MAX_POINTS];

  // STATE
  typedef enum logic [1:0] {RESET, UPPER, HOLD, LOWER} phase_t;

  phase_t phase;
  real    node_a, node_c;  // V
  real    slope;           // of the moving node, V/s
  int     slopes_outside;  // delay look-ups beyond the measured table
  wire    cal_u, cal_l;
  event   never;

  // SEQUENCER
  pithue_seq sequencer (
    .clk, .rst_n, .pwm, .cal_u, .cal_l, .code, .done, .valid
  );

  // PARAMETER LOADING
  // The testbench reads its own settings through this too.
  function automatic real plusarg(string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value))
      $fatal(1, "plusarg +%s= is missing", name);
    return value;
  endfunction

  task automatic load_blocks();
    vdd      = plusarg("vdd");
    v_hi     = plusarg("v_hi");
    v_lo     = plusarg("v_lo");
    c_a      = plusarg("c_a");
    c_c      = plusarg("c_c");
    c_a_tl   = plusarg("c_a_tl");
    c_x_u    = plusarg("c_x_u");
    c_x_l    = plusarg("c_x_l");
    c_plate  = plusarg("c_plate");
    i_leak_a = plusarg("i_leak_a");
    i_leak_c = plusarg("i_leak_c");
    a_start  = plusarg("a_start");
    c_start  = plusarg("c_start");
    t_reset  = plusarg("t_reset");
    t_hold   = plusarg("t_hold");

    if (!$value$plusargs("delay_points=%d", delay_points) ||
        delay_points < 2 || delay_points > MAX_POINTS)
      $fatal(1, "delay table needs 2 to %0d points", MAX_POINTS);
    for (int i = 0; i < delay_points; i++) begin
      delay_slopes[i] = plusarg($sformatf("delay_slope_%0d", i));
      delay_a[i]      = plusarg($sformatf("delay_a_%0d", i));
      delay_c[i]      = plusarg($sformatf("delay_c_%0d", i));
      if (delay_slopes[i] <= 0.0 || (i > 0 && delay_slopes[i] <= delay_slopes[i-1]))
        $fatal(1, "delay slopes must be positive and ascending");
    end
  endtask

  // COMPARATOR DELAY
  // Linear in the logarithm of the node slope between table points. A delay can be
  // negative where the comparator's offset trips it ahead of the tap at a slow ramp.
  // Outside the table the end value is held and the look-up is counted, so that the
  // caller can reject the run.
  function automatic real table_delay(bit lower, int i);
    return lower ? delay_c[i] : delay_a[i];
  endfunction

  function automatic real comparator_delay(real node_slope, bit lower);
    int  last = delay_points - 1;
    real position;
    if (node_slope < delay_slopes[0] || node_slope > delay_slopes[last])
      slopes_outside++;
    if (node_slope <= delay_slopes[0])
      return table_delay(lower, 0);
    for (int i = 1; i <= last; i++)
      if (node_slope <= delay_slopes[i]) begin
        position = $ln(node_slope / delay_slopes[i-1]) / $ln(delay_slopes[i] / delay_slopes[i-1]);
        return table_delay(lower, i-1) + (table_delay(lower, i) - table_delay(lower, i-1)) * position;
      end
    return table_delay(lower, last);
  endfunction

  // NODE LOADS
  function automatic real upper_load();
    return c_u + c_a + (cal_u ? c_x_u : 0.0);
  endfunction

  function automatic real lower_load();
    return c_l + c_c + c_a_tl + (cal_l ? c_x_l : 0.0) + (cal_u ? c_plate : 0.0);
  endfunction

  // RAMP OF A IN T_U
  // Each task returns at the pwm edge that ends its ramp: the tap crossing plus the
  // comparator delay at the slope of the moment. A change after the crossing no longer
  // moves the edge. A capacitor that leaves A takes its own charge with it, so A keeps
  // its level.
  task automatic ramp_upper();
    real since, left;
    bit  tripped;
    forever begin
      slope = (i_u + i_leak_a) / upper_load();
      since = $realtime;
      tripped = 1'b0;
      left = slope > 0.0 ? (v_hi - node_a) / slope + comparator_delay(slope, 1'b0) : 0.0;
      fork
        if (slope > 0.0) #(left > 0.0 ? left : 0.0) tripped = 1'b1;
        else             @(never);
        @(cal_u or i_u or c_u);
      join_any
      disable fork;
      node_a += slope * ($realtime - since);
      if (tripped) return;
      if (node_a >= v_hi) begin
        if (since + left > $realtime) #(since + left - $realtime);
        return;
      end
    end
  endtask

  // RAMP OF A AND C IN T_L
  // The capacitor joins set 2 from park with both plates at vss, so its top plate
  // shares charge with C. Every other join or release happens with both plates at
  // the node's level and changes only the load. A share that takes C past v_lo trips
  // the comparator at once, with the delay of the steepest slope in the table.
  task automatic ramp_lower();
    real since, left, load, changed_load;
    bit  tripped, was_cal_l;
    load = lower_load();
    forever begin
      slope = (i_l - i_leak_c) / load;
      since = $realtime;
      tripped = 1'b0;
      was_cal_l = cal_l;
      left = slope > 0.0 ? (node_c - v_lo) / slope + comparator_delay(slope, 1'b1) : 0.0;
      fork
        if (slope > 0.0) #(left > 0.0 ? left : 0.0) tripped = 1'b1;
        else             @(never);
        @(cal_u or cal_l or i_l or c_l);
      join_any
      disable fork;
      node_c -= slope * ($realtime - since);
      node_a = node_c;
      if (tripped) return;
      if (node_c <= v_lo) begin
        if (since + left > $realtime) #(since + left - $realtime);
        return;
      end

      changed_load = lower_load();
      if (cal_l && !was_cal_l)
        node_c = node_c * load / changed_load;
      node_a = node_c;
      load = changed_load;
      if (node_c <= v_lo) begin
        if (delay_c[delay_points-1] > 0.0) #(delay_c[delay_points-1]);
        return;
      end
    end
  endtask

  // CYCLE
  initial begin
    slopes_outside = 0;
    pwm = 1'b0;
    load_blocks();
    forever begin
      phase  = RESET;
      node_a = 0.0;
      node_c = vdd;
      #(t_reset);

      phase  = UPPER;
      node_a = a_start;
      ramp_upper();
      pwm = 1'b1;

      phase  = HOLD;
      node_a = vdd;
      #(t_hold);

      phase  = LOWER;
      node_c = vdd - c_start;
      node_a = node_c;
      ramp_lower();
      pwm = 1'b0;
    end
  end

endmodule
