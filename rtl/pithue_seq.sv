// Start-up calibration sequencer that measures C_U/C_L with one switched capacitor.

`include "pithue_seq_params.svh"

module pithue_seq #(
  parameter int COUNT_BITS    = 24,
  parameter int FRACTION_BITS = 8,   // fraction bits of the light-corrected counts
  parameter int NODE_BITS     = 16,  // fraction bits of the three capacitances below
  // Capacitances over C_x, as set 1 sees it in T_u, times 2^NODE_BITS: the plate charge
  // that follows A and C in T_l of set 1 only, the macro's own charge on A in T_u, and
  // on A and C together in T_l. The nodes testbench measures them.
  parameter int BOTTOM_PLATE  = `PITHUE_SEQ_BOTTOM_PLATE,
  parameter int NODE_UPPER    = `PITHUE_SEQ_NODE_UPPER,
  parameter int NODE_LOWER    = `PITHUE_SEQ_NODE_LOWER,
  // Ticks that a move waits after pwm rises: 0.76 us at the top clock rate of 50 MHz
  parameter int SETTLE_TICKS  = 38
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pwm,
  output logic       cal_u,
  output logic       cal_l,
  output logic [9:0] code,
  output logic       done,
  output logic       valid
);

  localparam int WIDTH = COUNT_BITS + FRACTION_BITS;
  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

  // Falls of pwm after reset that start or end a set, and the falls after whose
  // next rise the capacitor moves. Cycles run from fall to fall, and the cycle in
  // which a move lands is not counted.
  localparam logic [4:0] FALL_SET1_MOVE  = 5'd1;
  localparam logic [4:0] FALL_SET1_START = 5'd2;
  localparam logic [4:0] FALL_SET1_END   = 5'd10;
  localparam logic [4:0] FALL_SET2_MOVE  = 5'd11;
  localparam logic [4:0] FALL_SET2_START = 5'd12;
  localparam logic [4:0] FALL_SET2_END   = 5'd20;
  localparam logic [4:0] FALL_SET3_START = 5'd21;
  localparam logic [4:0] FALL_SET3_END   = 5'd29;

  typedef enum logic [1:0] {MEASURE, COMPUTE, ABORT, FINISHED} state_t;

  // Steps of the arithmetic, each a multiply then a divide in the serial unit
  typedef enum logic [2:0] {
    LIGHT_SET2,   // N_l2 scaled to the light of set 3
    PLATE,        // bottom-plate part of N_l1
    LIGHT_SET1,   // N_u1 scaled to the light of set 3
    UPPER,        // N_u3 / D_u, less the node charge on A
    LOWER,        // N_l3 / D_l, less the node charge on A and C
    RATIO         // 1024 * upper / lower
  } step_t;

  state_t state;
  step_t  step;

  // MOVE TIMING
  logic [$clog2(SETTLE_TICKS+1)-1:0] settle;
  logic move_due;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // PWM SYNCHRONISER
  logic pwm_meta, pwm_sync, pwm_last, pwm_fall, pwm_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {pwm_last, pwm_sync, pwm_meta} <= '0;
    else          {pwm_last, pwm_sync, pwm_meta} <= {pwm_sync, pwm_meta, pwm};

  assign pwm_fall = pwm_last && !pwm_sync;
  assign pwm_rise = !pwm_last && pwm_sync;

  // CYCLE SEQUENCE
  logic [4:0] fall_count, next_fall;
  logic       set_interior, set_end, saturated;

  assign next_fall    = fall_count + 5'd1;
  assign set_end      = next_fall == FALL_SET1_END || next_fall == FALL_SET2_END ||
                        next_fall == FALL_SET3_END;
  assign set_interior = (next_fall > FALL_SET1_START && next_fall < FALL_SET1_END) ||
                        (next_fall > FALL_SET2_START && next_fall < FALL_SET2_END) ||
                        (next_fall > FALL_SET3_START && next_fall < FALL_SET3_END);

  // TICK COUNTERS
  // Counting goes on outside the sets too, and the counters are cleared at every
  // fall that does not continue a set, so that a stalled pwm always saturates one.
  logic [COUNT_BITS-1:0] count_u, count_l;
  logic [COUNT_BITS-1:0] n_u1, n_u2, n_u3, n_l1, n_l2, n_l3;

  assign saturated = pwm_sync ? count_l == COUNT_MAX : count_u == COUNT_MAX;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count_u <= '0;
      count_l <= '0;
      {n_u1, n_u2, n_u3, n_l1, n_l2, n_l3} <= '0;
    end else if (state == MEASURE) begin
      if (pwm_fall && set_end) begin
        {n_u1, n_u2, n_u3} <= {n_u2, n_u3, count_u};
        {n_l1, n_l2, n_l3} <= {n_l2, n_l3, count_l};
      end
      if (pwm_fall && !set_interior) begin
        count_u <= COUNT_BITS'(1);
        count_l <= '0;
      end else if (!saturated) begin
        if (pwm_sync) count_l <= count_l + 1'b1;
        else          count_u <= count_u + 1'b1;
      end
    end

  // SERIAL MULTIPLY AND DIVIDE
  // One adder serves both: multiply by shift and add into {high, low}, then
  // divide {high, low} by restoring shift and subtract, quotient in low.
  logic [WIDTH-1:0]   operand, operand_next, multiplier, divisor, high, low;
  logic [WIDTH:0]     sum, shifted, addend;
  logic [$clog2(WIDTH+1)-1:0] bit_count;
  logic               unit_start, unit_busy, dividing, unit_done, overflow;

  assign shifted    = {high, low[WIDTH-1]};
  assign addend     = {1'b0, operand} ^ {(WIDTH + 1){dividing}};
  assign sum        = (dividing ? shifted : {1'b0, high}) + addend + (WIDTH + 1)'(dividing);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      operand   <= '0;
      high      <= '0;
      low       <= '0;
      bit_count <= '0;
      unit_busy <= 1'b0;
      dividing  <= 1'b0;
      unit_done <= 1'b0;
      overflow  <= 1'b0;
    end else begin
      unit_done <= 1'b0;
      if (unit_start) begin
        operand   <= operand_next;
        high      <= '0;
        low       <= multiplier;
        bit_count <= '0;
        unit_busy <= 1'b1;
        dividing  <= 1'b0;
        overflow  <= 1'b0;
      end else if (unit_busy && !dividing) begin
        {high, low} <= {low[0] ? sum : {1'b0, high}, low[WIDTH-1:1]};
        bit_count   <= bit_count + 1'b1;
        if (bit_count == WIDTH - 1) begin
          dividing  <= 1'b1;
          bit_count <= '0;
          operand   <= divisor;
        end
      end else if (unit_busy) begin
        // The quotient must fit in WIDTH bits, which also catches a zero divisor.
        if (bit_count == 0 && high >= operand) begin
          overflow  <= 1'b1;
          unit_busy <= 1'b0;
          unit_done <= 1'b1;
        end else begin
          if (sum[WIDTH]) begin
            high <= shifted[WIDTH-1:0];
            low  <= {low[WIDTH-2:0], 1'b0};
          end else begin
            high <= sum[WIDTH-1:0];
            low  <= {low[WIDTH-2:0], 1'b1};
          end
          bit_count <= bit_count + 1'b1;
          if (bit_count == WIDTH - 1) begin
            unit_busy <= 1'b0;
            unit_done <= 1'b1;
          end
        end
      end
    end

  // OPERANDS OF EACH STEP
  logic [WIDTH-1:0] light_l;  // D_l, later the lower ratio
  logic [WIDTH-1:0] light_u;  // N_l3 + plate share of N_l1, later D_u
  logic [WIDTH-1:0] ratio_u;  // upper ratio
  logic [WIDTH:0]   excess, plate_sum, corrected;
  logic             excess_negative, plate_carry, step_fails;

  always_comb begin
    case (step)
      LIGHT_SET2: begin
        operand_next = {n_l2, FRACTION_BITS'(0)};
        multiplier   = WIDTH'(n_u3);
        divisor      = WIDTH'(n_u2);
      end
      PLATE: begin
        operand_next = light_l;
        multiplier   = WIDTH'(BOTTOM_PLATE);
        divisor      = WIDTH'(1) << NODE_BITS;
      end
      LIGHT_SET1: begin
        operand_next = light_u;
        multiplier   = WIDTH'(n_u1);
        divisor      = WIDTH'(n_l1);
      end
      UPPER: begin
        operand_next = {n_u3, FRACTION_BITS'(0)};
        multiplier   = WIDTH'(1) << NODE_BITS;
        divisor      = light_u;
      end
      LOWER: begin
        operand_next = {n_l3, FRACTION_BITS'(0)};
        multiplier   = WIDTH'(1) << NODE_BITS;
        divisor      = light_l;
      end
      default: begin
        operand_next = ratio_u;
        multiplier   = WIDTH'(1024);
        divisor      = light_l;
      end
    endcase
  end

  assign excess    = {1'b0, low} - {1'b0, step == LIGHT_SET2 ? n_l3 : n_u3, FRACTION_BITS'(0)};
  assign plate_sum = {1'b0, n_l3, FRACTION_BITS'(0)} + {1'b0, low};
  assign corrected = {1'b0, low} - (WIDTH + 1)'(step == UPPER ? NODE_UPPER : NODE_LOWER);

  assign excess_negative = excess[WIDTH];
  assign plate_carry     = plate_sum[WIDTH];

  always_comb
    case (step)
      LIGHT_SET2, LIGHT_SET1: step_fails = overflow || excess_negative || excess == 0;
      PLATE:                  step_fails = overflow || plate_carry;
      UPPER, LOWER:           step_fails = overflow || corrected[WIDTH] || corrected == 0;
      default:                step_fails = overflow;
    endcase

  // MAIN SEQUENCE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state      <= MEASURE;
      step       <= LIGHT_SET2;
      fall_count <= '0;
      cal_u      <= 1'b0;
      cal_l      <= 1'b0;
      settle     <= '0;
      move_due   <= 1'b0;
      unit_start <= 1'b0;
      light_l    <= '0;
      light_u    <= '0;
      ratio_u    <= '0;
      code       <= '0;
      done       <= 1'b0;
      valid      <= 1'b0;
    end else begin
      unit_start <= 1'b0;
      if (settle != 0) settle <= settle - 1'b1;
      case (state)
        MEASURE:
          if (saturated && !(pwm_fall && !set_interior)) begin
            // Too little light: park the capacitor on this edge, report on the next.
            cal_u    <= 1'b0;
            cal_l    <= 1'b0;
            move_due <= 1'b0;
            state    <= ABORT;
          end else if (pwm_fall) begin
            fall_count <= next_fall;
            if (next_fall == FALL_SET3_END) begin
              state      <= COMPUTE;
              step       <= LIGHT_SET2;
              unit_start <= 1'b1;
            end
          end else if (pwm_rise && (fall_count == FALL_SET1_MOVE || fall_count == FALL_SET1_END ||
                                    fall_count == FALL_SET2_MOVE || fall_count == FALL_SET2_END)) begin
            move_due <= 1'b1;
            settle   <= SETTLE_TICKS;
          end else if (move_due && settle == 0) begin
            // Moves are made in T_l, once the A-C short has emptied the capacitor
            // of set 1. After a fall it would hold vdd, and the plate still held
            // while the other one is discharged would be pulled outside vss to vdd.
            move_due <= 1'b0;
            case (fall_count)
              FALL_SET1_MOVE: cal_u <= 1'b1;
              FALL_SET1_END:  cal_u <= 1'b0;
              FALL_SET2_MOVE: cal_l <= 1'b1;
              FALL_SET2_END:  cal_l <= 1'b0;
              default: ;
            endcase
          end

        COMPUTE:
          if (unit_done && step_fails) begin
            state <= ABORT;
          end else if (unit_done) begin
            unit_start <= step != RATIO;
            case (step)
              LIGHT_SET2: begin
                light_l <= excess[WIDTH-1:0];
                step    <= PLATE;
              end
              PLATE: begin
                light_u <= plate_sum[WIDTH-1:0];
                step    <= LIGHT_SET1;
              end
              LIGHT_SET1: begin
                light_u <= excess[WIDTH-1:0];
                step    <= UPPER;
              end
              UPPER: begin
                ratio_u <= corrected[WIDTH-1:0];
                step    <= LOWER;
              end
              LOWER: begin
                light_l <= corrected[WIDTH-1:0];
                step    <= RATIO;
              end
              default: begin
                // The quotient carries one extra bit for rounding half up.
                code  <= low >= WIDTH'(2047) ? 10'd1023 : 10'((low + 1'b1) >> 1);
                valid <= 1'b1;
                done  <= 1'b1;
                state <= FINISHED;
              end
            endcase
          end

        ABORT: begin
          cal_u <= 1'b0;
          cal_l <= 1'b0;
          valid <= 1'b0;
          done  <= 1'b1;
          state <= FINISHED;
        end

        default: ;
      endcase
    end

endmodule
