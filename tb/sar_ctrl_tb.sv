`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD_NS  = 1000.0 / 28.0;
  localparam integer MAX_X   = 4096;
  localparam integer NOUT    = 78;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal_en = 1'b1;
  logic [2:0]  test = 3'd0;
  logic        latch_a, latch_b, mod_a, ln_a, mod_b, ln_b;
  logic        shift_a, shift_b, half_a, half_b, smp, top, dvalid, caldone;
  logic [4:0]  code_a, code_b;
  logic [21:0] bit_p, bit_n;
  logic [9:0]  dout;
  logic        da, db, winb;

  sar_ctrl dut (
    .clk, .rst_n, .cal_en, .test, .da, .db, .winb,
    .latch_a, .latch_b, .mod_a, .ln_a, .mod_b, .ln_b, .shift_a, .shift_b,
    .half_a, .half_b, .code_a, .code_b, .smp, .top, .bit_p, .bit_n,
    .dout, .dvalid, .caldone
  );

  sar_analog model (
    .latch_a, .latch_b, .mod_a, .ln_a, .mod_b, .ln_b, .shift_a, .shift_b,
    .half_a, .half_b, .code_a, .code_b, .smp, .top, .bit_p, .bit_n, .clk,
    .rst_n, .caldone, .da, .db, .winb
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // failures, listed by case
  integer failures = 0;
  integer case_failures = 0;
  string  case_name = "reset";

  task automatic check(input bit ok, input string message);
    if (!ok) begin
      failures = failures + 1;
      case_failures = case_failures + 1;
      if (case_failures <= 12) $display("fail: %s: %0.1f ns: %s", case_name, $realtime, message);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    model.errors = 0;
  endtask

  task automatic end_case(input string summary);
    failures = failures + model.errors;
    case_failures = case_failures + model.errors;
    $display("case %s: %s, %0d failures", case_name, summary, case_failures);
  endtask

  // unknown outputs after the first reset
  logic [NOUT-1:0] outputs_all;
  logic [NOUT-1:0] unknown_seen = '0;
  bit              watch = 1'b0;

  assign outputs_all = {latch_a, latch_b, mod_a, ln_a, mod_b, ln_b, shift_a, shift_b,
                        half_a, half_b, code_a, code_b, smp, top, bit_p, bit_n,
                        dout, dvalid, caldone};

  always @(clk or rst_n) begin
    #1.0;
    if (watch)
      for (int i = 0; i < NOUT; i++)
        if (outputs_all[i] !== 1'b0 && outputs_all[i] !== 1'b1) unknown_seen[i] = 1'b1;
  end

  function automatic integer count_unknown();
    count_unknown = 0;
    for (int i = 0; i < NOUT; i++) count_unknown += unknown_seen[i];
  endfunction

  // input sequence and scoreboard: every sample with smp high ends in one dvalid
  real    xs [0:MAX_X-1];
  integer nx = 0;
  integer fed = 0;
  integer checked = 0;
  integer expected [0:MAX_X-1];
  integer pushed = 0;
  bit     expect_floor = 1'b1;
  integer wrong_codes = 0;
  integer a_edges = 0, b_edges = 0;
  bit     converting = 1'b0;
  realtime dvalid_rose = 0.0;

  function automatic integer ideal_code(input real x);
    integer code;
    if (x <= 0.0) return 0;
    if (x >= 1023.0) return 1023;
    code = $rtoi(x);
    if ($itor(code) > x) code = code - 1;
    return code;
  endfunction

  always @(negedge top) begin
    if (smp) begin
      if (pushed < MAX_X) expected[pushed] = ideal_code(model.x_input);
      pushed = pushed + 1;
      converting = 1'b1;
      a_edges = 0;
      b_edges = 0;
      #0.01;
      fed = fed + 1;
      model.x_input = xs[(fed < nx) ? fed : nx - 1];
    end
  end

  always @(posedge latch_a) a_edges = a_edges + 1;

  always @(posedge latch_b) begin
    b_edges = b_edges + 1;
    #0.001;
    check(!converting || a_edges <= 5, "latch B clocked after comparison 5");
  end

  always @(posedge dvalid) begin
    dvalid_rose = $realtime;
    converting = 1'b0;
    check(a_edges == 11, $sformatf("latch A rose %0d times in a conversion", a_edges));
    check(b_edges == 5, $sformatf("latch B rose %0d times in a conversion", b_edges));
    if (checked < pushed && checked < MAX_X) begin
      if (expect_floor && dout !== expected[checked]) begin
        wrong_codes = wrong_codes + 1;
        check(1'b0, $sformatf("code %0d for x = %f, expected %0d", dout, xs[checked], expected[checked]));
      end
    end else begin
      check(1'b0, "dvalid without a sample");
    end
    checked = checked + 1;
  end

  always @(negedge dvalid)
    if (rst_n === 1'b1) check($realtime - dvalid_rose > PERIOD_NS - 1.0 && $realtime - dvalid_rose < PERIOD_NS + 1.0,
          "dvalid not one clock long");

  // calibration bookkeeping
  realtime released = 0.0;
  realtime caldone_at = 0.0;
  realtime first_latch = 0.0;
  bit      first_seen = 1'b0;
  real     worst_clocks = 0.0;

  always @(posedge caldone) caldone_at = $realtime;

  always @(posedge latch_a or posedge latch_b)
    if (!first_seen) begin
      first_seen = 1'b1;
      first_latch = $realtime;
    end

  // nulls are codes, from 0 to 31, at which a comparator's in-use threshold meets its target
  task automatic set_nulls(input real null_a_mod, input real null_b_mod, input real null_a_ln);
    model.offset_a_mod =  4.0 * model.lsb_mv - model.shift_mv - model.step_mv * (null_a_mod - 15.5);
    model.offset_b_mod = -4.0 * model.lsb_mv + model.shift_mv - model.step_mv * (null_b_mod - 15.5);
    model.offset_a_ln  = -model.step_mv * (null_a_ln - 15.5);
  endtask

  task automatic reset_and_start(input bit calibrate, input real phase_ns);
    rst_n = 1'b0;
    test = 3'd0;
    cal_en = calibrate;
    repeat (3) @(posedge clk);
    #(phase_ns);
    nx = (nx < 1) ? 1 : nx;
    fed = 0;
    converting = 1'b0;
    checked = 0;
    pushed = 0;
    model.x_input = xs[0];
    model.cal_kind = -1;
    first_seen = 1'b0;
    rst_n = 1'b1;
    released = $realtime;
    @(posedge caldone);
    #1.0;
    begin
      real clocks;
      clocks = (caldone_at - released) / PERIOD_NS;
      if (clocks > worst_clocks) worst_clocks = clocks;
      check(clocks <= 64.0, $sformatf("caldone %f clocks after reset release", clocks));
      if (calibrate)
        check(first_seen && (first_latch - released) >= 18.0 * PERIOD_NS,
              "first decision less than 18 clocks after reset release");
      else
        check(clocks <= 3.0, "conversions did not start within 2 clocks");
    end
  endtask

  task automatic run_conversions();
    fork
      begin
        wait (checked >= nx);
      end
      begin
        #(PERIOD_NS * 14.0 * (nx + 4));
        check(1'b0, $sformatf("only %0d of %0d conversions came out", checked, nx));
      end
    join_any
    disable fork;
  endtask

  task automatic read_codes(output integer kept_a_mod, output integer kept_b_mod,
                            output integer kept_a_ln);
    @(posedge latch_b);
    #0.01;
    kept_a_mod = code_a;
    kept_b_mod = code_b;
    repeat (6) @(posedge latch_a);
    #0.01;
    kept_a_ln = code_a;
  endtask

  task automatic dense_inputs();
    nx = 0;
    for (int k = 0; k < 1024; k++) begin
      xs[nx++] = k + 0.5;
      xs[nx++] = k + 0.02;
      xs[nx++] = k + 0.98;
    end
    xs[nx++] = 0.5;
    xs[nx++] = 1023.5;
    xs[nx++] = 512.0 - 1.21 / 2.34375e-3;
    xs[nx++] = 512.0 + 1.21 / 2.34375e-3;
    xs[nx++] = -2000.0;
    xs[nx++] = 3000.0;
    xs[nx++] = 511.999;
    xs[nx++] = 512.001;
  endtask

  task automatic random_inputs(input integer count, input integer seed);
    integer s;
    s = seed;
    nx = 0;
    for (int k = 0; k < count; k++) xs[nx++] = -8.0 + 1040.0 * ($unsigned($random(s)) % 1000000) / 1.0e6;
  endtask

  task automatic null_sweep(input bit flip, output integer misses);
    integer kept_a_mod, kept_b_mod, kept_a_ln;
    real u, n_a_mod, n_b_mod, n_a_ln;
    misses = 0;
    model.flip_single = flip;
    model.flips = 0;
    nx = 1;
    xs[0] = 512.5;
    expect_floor = 1'b0;
    for (int i = 0; i <= 600; i++) begin
      u = -15.0 + 0.05 * i;
      n_a_mod = 15.5 + u;
      n_b_mod = 15.5 - u;
      n_a_ln  = 15.5 + ((u + 15.0 + 7.55 >= 30.0) ? u + 7.55 - 30.0 : u + 7.55);
      set_nulls(n_a_mod, n_b_mod, n_a_ln);
      reset_and_start(1'b1, 0.37 * (i % 97));
      read_codes(kept_a_mod, kept_b_mod, kept_a_ln);
      if (($itor(kept_a_mod) - n_a_mod) > 0.500001 || (n_a_mod - $itor(kept_a_mod)) > 0.500001) begin
        misses++;
        check(1'b0, $sformatf("TA_MOD kept %0d for a null at %f", kept_a_mod, n_a_mod));
      end
      if (($itor(kept_b_mod) - n_b_mod) > 0.500001 || (n_b_mod - $itor(kept_b_mod)) > 0.500001) begin
        misses++;
        check(1'b0, $sformatf("TB_MOD kept %0d for a null at %f", kept_b_mod, n_b_mod));
      end
      if (($itor(kept_a_ln) - n_a_ln) > 0.500001 || (n_a_ln - $itor(kept_a_ln)) > 0.500001) begin
        misses++;
        check(1'b0, $sformatf("TA_LN kept %0d for a null at %f", kept_a_ln, n_a_ln));
      end
    end
    model.flip_single = 1'b0;
    expect_floor = 1'b1;
  endtask

  // test state t: selected latch every clock, its mode, code, shift, half and array word;
  // in the moderate states the other comparator runs as in the race
  task automatic test_state(input integer t, input integer code_expected, input integer code_other);
    integer edges_a, edges_b;
    bit want_a, want_ln;
    integer want_level;
    want_a     = (t == 1) || (t == 3) || (t == 4) || (t == 6);
    want_ln    = (t == 3) || (t == 6);
    want_level = (t == 1) ? 508 : (t == 2) ? 516 : 512;

    @(posedge clk);
    #3.0;
    test = t[2:0];
    do @(negedge top); while (smp !== 1'b0);
    #0.01;
    check(model.level_of(bit_p) == 512, "test sample not taken at mid-scale");
    @(negedge clk);
    #1.0;
    check(model.level_of(bit_p) == want_level, $sformatf("test %0d array at %0d", t, model.level_of(bit_p)));
    check(mod_a == !want_ln && ln_a == want_ln && mod_b == !want_ln && ln_b == 1'b0,
          $sformatf("test %0d preamp modes", t));
    check(shift_a == (t == 1 || t == 2 || t == 5) && shift_b == (t == 1 || t == 2 || t == 4),
          $sformatf("test %0d shifts", t));
    check(half_a == (t == 4 || t == 6) && half_b == (t == 5), $sformatf("test %0d half cells", t));
    check((want_a ? code_a : code_b) == code_expected, $sformatf("test %0d code %0d, expected %0d", t,
          want_a ? code_a : code_b, code_expected));
    if (!want_ln)
      check((want_a ? code_b : code_a) == code_other, $sformatf("test %0d other code %0d, expected %0d", t,
            want_a ? code_b : code_a, code_other));
    edges_a = model.decisions_a;
    edges_b = model.decisions_b;
    repeat (20) @(negedge clk);
    check(model.decisions_a - edges_a == (want_a ? 20 : 0), $sformatf("test %0d: latch A rose %0d times in 20 clocks",
          t, model.decisions_a - edges_a));
    check(model.decisions_b - edges_b == (want_a ? 0 : 20), $sformatf("test %0d: latch B rose %0d times in 20 clocks",
          t, model.decisions_b - edges_b));
    check(top == 1'b0 && smp == 1'b0 && dvalid == 1'b0, $sformatf("test %0d switches", t));
    #3.0;
    test = 3'd0;
  endtask

  integer misses;
  integer kept_a_mod, kept_b_mod, kept_a_ln;
  real    t_start, t_cpu;

  initial begin
    nx = 1;
    xs[0] = 512.5;

    // reset from power-up: every output known
    begin_case("reset");
    rst_n = 1'b0;
    #0.5;
    watch = 1'b1;
    #(PERIOD_NS * 3.3);
    check(smp === 1'b0 && top === 1'b1 && latch_a === 1'b0 && latch_b === 1'b0 && caldone === 1'b0,
          "outputs in reset");
    check(bit_p === 22'h155555 && bit_n === ~22'h155555, "array not at mid-scale in reset");
    end_case("outputs after power-up reset");

    // cal_en low: codes 16, conversion after two clocks, dense sweep with exact thresholds
    begin_case("skip_cal_sweep");
    set_nulls(16.0, 16.0, 16.0);
    dense_inputs();
    reset_and_start(1'b0, 5.0);
    check(code_a == 5'd16 && code_b == 5'd16 && half_a == 1'b0 && half_b == 1'b0, "codes after skipped calibration");
    run_conversions();
    end_case($sformatf("%0d conversions, %0d wrong codes", checked, wrong_codes));

    // calibrated, integer nulls: trimmed thresholds exact, so code = floor(x)
    begin_case("cal_sweep");
    wrong_codes = 0;
    set_nulls(20.0, 9.0, 13.0);
    dense_inputs();
    reset_and_start(1'b1, 11.0);
    check(code_a == 5'd20 && code_b == 5'd9, $sformatf("moderate codes %0d %0d after calibration", code_a, code_b));
    run_conversions();
    end_case($sformatf("%0d conversions, %0d wrong codes", checked, wrong_codes));

    // race errors of either sign within 10 LSB in comparisons 1 to 5
    begin_case("race_errors");
    wrong_codes = 0;
    model.race_flip = 1'b1;
    model.flips = 0;
    set_nulls(16.0, 16.0, 16.0);
    dense_inputs();
    reset_and_start(1'b0, 17.0);
    run_conversions();
    model.race_flip = 1'b0;
    check(model.flips > 500, $sformatf("only %0d race errors injected", model.flips));
    end_case($sformatf("%0d conversions, %0d race errors injected, %0d wrong codes", checked, model.flips, wrong_codes));

    // B decides first and opposite in comparisons 6 to 11: the word follows A
    begin_case("late_b_first");
    wrong_codes = 0;
    model.rogue_b = 1'b1;
    set_nulls(20.0, 9.0, 13.0);
    random_inputs(1500, 7);
    reset_and_start(1'b1, 23.0);
    run_conversions();
    model.rogue_b = 1'b0;
    end_case($sformatf("%0d conversions, %0d wrong codes", checked, wrong_codes));

    // calibration nulls in 0.05-step increments over +-15 steps
    begin_case("null_sweep");
    null_sweep(1'b0, misses);
    end_case($sformatf("601 nulls in three states, %0d kept codes off the nearest", misses));

    begin_case("null_sweep_early_error");
    null_sweep(1'b1, misses);
    check(model.flips > 100, $sformatf("only %0d early errors injected", model.flips));
    end_case($sformatf("601 nulls, %0d early errors injected, %0d kept codes off the nearest", model.flips, misses));

    // test states after calibration, then conversions again
    begin_case("test_states");
    wrong_codes = 0;
    set_nulls(20.0, 9.0, 13.0);
    random_inputs(400, 11);
    reset_and_start(1'b1, 3.0);
    repeat (30) @(posedge clk);
    test_state(1, 20, 9);
    test_state(2, 9, 20);
    test_state(3, 13, 0);
    test_state(4, 16, 9);
    test_state(5, 16, 20);
    test_state(6, 16, 0);
    run_conversions();
    end_case($sformatf("six test states, %0d conversions after them, %0d wrong codes", checked, wrong_codes));

    // reset in the middle of a conversion
    begin_case("reset_midway");
    set_nulls(16.0, 16.0, 16.0);
    random_inputs(50, 5);
    reset_and_start(1'b0, 9.0);
    repeat (7) @(negedge clk);
    #5.0;
    rst_n = 1'b0;
    #1.0;
    check(smp === 1'b0 && top === 1'b1 && latch_a === 1'b0 && latch_b === 1'b0 && dvalid === 1'b0 &&
          caldone === 1'b0 && bit_p === 22'h155555 && mod_a === 1'b0 && mod_b === 1'b0,
          "outputs after reset in a conversion");
    random_inputs(50, 6);
    reset_and_start(1'b0, 2.0);
    run_conversions();
    end_case("reset during a conversion, then 50 conversions");

    $display("calibration length, worst: %f clocks", worst_clocks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", count_unknown());
    $finish;
  end

endmodule
