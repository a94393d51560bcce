// Testbench that runs one case of the pithue model and prints what it measured.
`timescale 1s / 1fs

module pithue_model_tb;

  localparam real CLOCK_PERIOD = 200.0e-9;  // 5 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pwm, done, valid;
  logic [9:0] code;
  real        c_u, c_l, i_u, i_l;
  real        stop;
  string      run_case, side;
  int         cycles;

  pithue_model model (
    .clk, .rst_n, .c_u, .c_l, .i_u, .i_l, .pwm, .code, .done, .valid
  );

  // FREE CYCLING
  // rst_n stays low and clk still. Cycles run from pwm rise to pwm rise, and the
  // first one is skipped.
  task automatic free_cycling();
    realtime first_rise, last_rise, fall;
    real     high;
    high = 0.0;
    @(posedge pwm);
    @(posedge pwm);
    first_rise = $realtime;
    last_rise = first_rise;
    repeat (cycles) begin
      @(negedge pwm);
      fall = $realtime;
      @(posedge pwm);
      high += fall - last_rise;
      last_rise = $realtime;
    end
    $display("result period %.12e", (last_rise - first_rise) / cycles);
    $display("result high %.12e", high / cycles);
    $display("result duty %.12e", high / (last_rise - first_rise));
  endtask

  // CAPACITOR JOINING IN T_L
  // The capacitor is forced onto one diode part of the way into the second T_l, with
  // rst_n low, and the high and low times that follow are printed.
  task automatic joining(string side, real delay);
    realtime rise, fall;
    @(posedge pwm);
    @(posedge pwm);
    rise = $realtime;
    #(delay);
    if (side == "u") force model.cal_u = 1'b1;
    else             force model.cal_l = 1'b1;
    @(negedge pwm);
    fall = $realtime;
    @(posedge pwm);
    $display("result high %.12e", fall - rise);
    $display("result low %.12e", $realtime - fall);
  endtask

  // CALIBRATION
  // rst_n is released in T_c of the first cycle, and the run ends at done.
  task automatic calibration();
    int falls;
    falls = 0;
    fork
      forever #(CLOCK_PERIOD / 2.0) clk = !clk;
    join_none
    #(CLOCK_PERIOD * 5.0) rst_n = 1'b1;
    fork
      forever @(negedge pwm) falls++;
    join_none
    @(posedge done);
    $display("result done 1");
    $display("result valid %0d", valid);
    $display("result code %0d", code);
    $display("result falls %0d", falls);
    $display("result n_u1 %0d", model.sequencer.n_u1);
    $display("result n_u3 %0d", model.sequencer.n_u3);
    $display("result n_l2 %0d", model.sequencer.n_l2);
    $display("result n_l3 %0d", model.sequencer.n_l3);
  endtask

  // TIME LIMIT
  initial begin
    stop = model.plusarg("stop");
    #(stop);
    $display("result timeout 1");
    $fatal(1, "no result after %g s of simulated time", stop);
  end

  initial begin
    c_u = model.plusarg("c_u");
    c_l = model.plusarg("c_l");
    i_u = model.plusarg("i_u");
    i_l = model.plusarg("i_l");
    if (!$value$plusargs("case=%s", run_case))
      $fatal(1, "setting case is missing");

    if (run_case == "free") begin
      if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
        $fatal(1, "setting cycles is missing");
      free_cycling();
    end else if (run_case == "join") begin
      if (!$value$plusargs("side=%s", side) || !(side == "u" || side == "l"))
        $fatal(1, "setting side must be u or l");
      joining(side, model.plusarg("join_delay"));
    end else if (run_case == "cal")
      calibration();
    else
      $fatal(1, "unknown case %s", run_case);

    $display("result slopes_outside %0d", model.slopes_outside);
    $finish(0);
  end

endmodule
