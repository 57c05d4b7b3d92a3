`timescale 1ns / 1ps

// behavioural converter around sar_ctrl: ideal dac, two comparators with trim, a race arbiter
module sar_analog (
  input  logic        latch_a,
  input  logic        latch_b,
  input  logic        mod_a,
  input  logic        ln_a,
  input  logic        mod_b,
  input  logic        ln_b,
  input  logic        shift_a,
  input  logic        shift_b,
  input  logic        half_a,
  input  logic        half_b,
  input  logic [4:0]  code_a,
  input  logic [4:0]  code_b,
  input  logic        smp,
  input  logic        top,
  input  logic [21:0] bit_p,
  input  logic [21:0] bit_n,
  input  logic        clk,
  input  logic        rst_n,
  input  logic        caldone,
  output logic        da,
  output logic        db,
  output logic        winb
);

  localparam real PERIOD_NS = 1000.0 / 28.0;
  localparam real SETTLE_NS = 10.0;
  localparam logic [21:0] WORD_MID = 22'h155555;

  // comparator-side scale and trim
  real lsb_mv   = 2.04;
  real step_mv  = 1.2;
  real shift_mv = 8.2;

  // untrimmed thresholds (code 16, half on, shift off) and noise, mV at the comparator
  real offset_a_mod = 0.0;
  real offset_b_mod = 0.0;
  real offset_a_ln  = 0.0;
  real sigma_mod    = 0.0;
  real sigma_ln     = 0.0;
  integer seed      = 1;

  // error injection
  bit     race_flip    = 0;
  real    race_lsb     = 10.0;
  bit     rogue_b      = 0;
  bit     flip_single  = 0;
  real    flip_steps   = 0.7;

  // stimulus and bookkeeping
  real    x_input      = 512.5;
  real    held_x       = 512.0;
  integer errors       = 0;
  integer samples      = 0;
  integer flips        = 0;
  integer decisions_a  = 0;
  integer decisions_b  = 0;
  integer cal_index    = 0;
  integer cal_kind     = -1;
  bit     cal_flipped  = 0;

  realtime last_bits   = -1.0e9;
  realtime last_cfg_a  = -1.0e9;
  realtime last_cfg_b  = -1.0e9;
  realtime top_closed  = -1.0e9;
  realtime top_opened  = -1.0e9;
  realtime smp_rose    = -1.0e9;
  realtime bits_mid_at = -1.0e9;
  realtime rise_a      = -1.0e9;
  realtime rise_b      = -1.0e9;
  logic [21:0] previous_bits = WORD_MID;
  bit     step_pending = 0;
  bit     converting   = 0;
  bit     step_up      = 0;

  initial begin
    da   = 1'b0;
    db   = 1'b0;
    winb = 1'b0;
  end

  function automatic integer level_of(input logic [21:0] word);
    integer sizes [0:9];
    integer k;
    sizes[0] = 228; sizes[1] = 136; sizes[2] = 68; sizes[3] = 34; sizes[4] = 18;
    sizes[5] = 13;  sizes[6] = 7;   sizes[7] = 4;  sizes[8] = 2;  sizes[9] = 1;
    level_of = word[20] + word[21];
    for (k = 0; k < 10; k = k + 1)
      level_of = level_of + sizes[k] * (word[2 * k] + word[2 * k + 1]);
  endfunction

  // Icarus 13 miscounts $countones of an expression, so bits are counted here
  function automatic integer ones(input logic [21:0] word);
    ones = 0;
    for (int i = 0; i < 22; i++) ones = ones + word[i];
  endfunction

  task automatic fail(input string message);
    if (rst_n !== 1'b1) return;
    errors = errors + 1;
    if (errors <= 40) $display("model: %0.1f ns: %s", $realtime, message);
  endtask

  function automatic real gauss(input real sigma);
    integer draw;
    if (sigma <= 0.0) return 0.0;
    draw = $dist_normal(seed, 0, 100000);
    return sigma * draw / 100000.0;
  endfunction

  function automatic real threshold_a();
    real value;
    value = ln_a ? offset_a_ln : offset_a_mod;
    value = value + step_mv * ($itor(code_a) - 16.0) + (half_a ? 0.0 : 0.5 * step_mv);
    if (shift_a) value = value + shift_mv;
    return value;
  endfunction

  function automatic real threshold_b();
    real value;
    value = offset_b_mod + step_mv * ($itor(code_b) - 16.0) + (half_b ? 0.0 : 0.5 * step_mv);
    if (shift_b) value = value - shift_mv;
    return value;
  endfunction

  function automatic real decide_ns(input real overdrive_mv);
    real drive;
    drive = (overdrive_mv < 0.0) ? -overdrive_mv : overdrive_mv;
    if (drive < 1.0e-4) drive = 1.0e-4;
    decide_ns = 0.3 + 0.1 * $ln(100.0 / drive);
    if (decide_ns < 0.3) decide_ns = 0.3;
  endfunction

  // sampling: the top plates keep the input (smp) or the array's own level (inputs shorted)
  always @(negedge top) begin
    top_opened = $realtime;
    converting = smp;
    if (smp) begin
      held_x = x_input;
      samples = samples + 1;
      if ($realtime - smp_rose < 2.0 * PERIOD_NS - 1.0) fail("input tracked for less than two clocks");
    end else begin
      held_x = level_of(bit_p);
      if (bit_p !== WORD_MID) fail("top plates released with the array off mid-scale and smp low");
      if ($realtime - bits_mid_at < PERIOD_NS - 1.0) fail("array at mid-scale for less than a clock before release");
    end
    if ($realtime - top_closed < PERIOD_NS - 1.0) fail("top-plate switches closed for less than a clock");
  end

  always @(posedge top) top_closed = $realtime;

  always @(posedge smp) begin
    smp_rose = $realtime;
    #0.001;
    if (top !== 1'b1) fail("input switches closed with the top plates floating");
  end

  always @(negedge smp)
    if (top !== 1'b0) fail("input switches opened before the top plates");

  // in a conversion every single-bit move must follow the decision that the controller should read
  always @(bit_p) begin
    if (step_pending && converting && ones(bit_p ^ previous_bits) == 1)
      if (((bit_p & ~previous_bits) != 22'd0) != step_up) fail("array stepped against the decision it should follow");
    step_pending = 0;
    previous_bits = bit_p;
    last_bits = $realtime;
    if (bit_p === WORD_MID) bits_mid_at = $realtime;
    if (clk !== 1'b0) fail("array moved outside the low half of the clock");
    if (top === 1'b0 && $realtime - top_opened < SETTLE_NS) fail("array moved as the top plates opened");
    #0.001;
    if (bit_n !== ~bit_p) fail("bit_n is not the complement of bit_p");
  end

  always @(code_a or half_a or shift_a or mod_a or ln_a) last_cfg_a = $realtime;
  always @(code_b or half_b or shift_b or mod_b or ln_b) last_cfg_b = $realtime;

  always @(posedge latch_a) rise_a = $realtime;
  always @(posedge latch_b) rise_b = $realtime;

  // one decision per latch edge; both latches rising together is a race
  always @(posedge latch_a or posedge latch_b) begin : decide
    bit      a_now, b_now, d_a, d_b, ideal, winner_b;
    real     v_mv, over_a, over_b, t_a, t_b, residue;
    integer  kind;
    #0.001;
    a_now = (rise_a > $realtime - 0.01) && latch_a;
    b_now = (rise_b > $realtime - 0.01) && latch_b;
    if (!a_now && !b_now) disable decide;

    if (top !== 1'b0) fail("latch clock with the top-plate switches closed");
    if ($realtime - top_opened < SETTLE_NS) fail("latch clock as the top plates opened");
    if ($realtime - last_bits < SETTLE_NS) fail("latch clock within 10 ns of an array move");
    if (a_now && (mod_a === ln_a)) fail("latch A clocked with its preamp off or in both modes");
    if (b_now && (mod_b === ln_b)) fail("latch B clocked with its preamp off or in both modes");
    if (a_now && $realtime - last_cfg_a < SETTLE_NS) fail("latch A clocked within 10 ns of a trim or mode change");
    if (a_now && ln_a && (mod_b || ln_b)) fail("preamp B on during a low-noise decision of A");
    if (!caldone && a_now && mod_a && !(mod_b && shift_b)) fail("B not running as in the race during A's search");
    if (!caldone && b_now && !(mod_a && shift_a)) fail("A not running as in the race during B's search");
    if (b_now && $realtime - last_cfg_b < SETTLE_NS) fail("latch B clocked within 10 ns of a trim or mode change");

    residue = held_x - level_of(bit_p);
    v_mv    = lsb_mv * residue;
    over_a  = v_mv - threshold_a() - gauss(ln_a ? sigma_ln : sigma_mod);
    over_b  = v_mv - threshold_b() - gauss(sigma_mod);
    d_a     = over_a > 0.0;
    d_b     = over_b > 0.0;
    t_a     = decide_ns(over_a);
    t_b     = decide_ns(over_b);

    // calibration: one forced error on a single decision near its trial threshold
    if (!caldone) begin
      kind = b_now ? 1 : (ln_a ? 2 : 0);
      if (kind != cal_kind) begin
        cal_kind    = kind;
        cal_index   = 0;
        cal_flipped = 0;
      end
      cal_index = cal_index + 1;
      if (flip_single && !cal_flipped && (cal_index <= ((kind == 2) ? 5 : 3))) begin
        if (kind == 1) begin
          if ((over_b < 0.0 ? -over_b : over_b) < flip_steps * step_mv) begin
            d_b = !d_b;
            cal_flipped = 1;
            flips = flips + 1;
          end
        end else if ((over_a < 0.0 ? -over_a : over_a) < flip_steps * step_mv) begin
          d_a = !d_a;
          cal_flipped = 1;
          flips = flips + 1;
        end
      end
    end

    if (a_now) decisions_a = decisions_a + 1;
    if (b_now) decisions_b = decisions_b + 1;

    winb <= 1'b0;
    if (a_now && b_now) begin
      winner_b = t_b < t_a;
      if (race_flip && (residue < 0.0 ? -residue : residue) <= race_lsb && ($random(seed) & 1)) begin
        ideal    = residue > 0.0;
        winner_b = $random(seed) & 1;
        if (winner_b) d_b = !ideal;
        else          d_a = !ideal;
        flips = flips + 1;
      end
      da <= #(t_a) d_a;
      db <= #(t_b) d_b;
      if (winner_b) winb <= #(t_b) 1'b1;
      step_up = winner_b ? d_b : d_a;
    end else if (a_now) begin
      da <= #(t_a) d_a;
      step_up = d_a;
      if (rogue_b && ln_a) begin
        db   <= #(0.5 * t_a) !d_a;
        winb <= #(0.5 * t_a) 1'b1;
      end
    end else begin
      db <= #(t_b) d_b;
      step_up = d_b;
    end
    step_pending = 1;
  end

endmodule
