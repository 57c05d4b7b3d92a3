`timescale 1ns / 1ps

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic [2:0]  test,
  input  logic        da,
  input  logic        db,
  input  logic        winb,
  output logic        latch_a,
  output logic        latch_b,
  output logic        mod_a,
  output logic        ln_a,
  output logic        mod_b,
  output logic        ln_b,
  output logic        shift_a,
  output logic        shift_b,
  output logic        half_a,
  output logic        half_b,
  output logic [4:0]  code_a,
  output logic [4:0]  code_b,
  output logic        smp,
  output logic        top,
  output logic [21:0] bit_p,
  output logic [21:0] bit_n,
  output logic [9:0]  dout,
  output logic        dvalid,
  output logic        caldone
);

  localparam logic [1:0] WAIT = 2'd0;
  localparam logic [1:0] CAL  = 2'd1;
  localparam logic [1:0] CONV = 2'd2;
  localparam logic [1:0] TEST = 2'd3;

  localparam logic [21:0] WORD_MID  = 22'h155555;
  localparam logic [21:0] WORD_LOW  = WORD_MID & ~(22'd1 << 14);
  localparam logic [21:0] WORD_HIGH = WORD_MID | (22'd1 << 15);
  localparam logic [9:0]  R_MID     = 10'd512;
  localparam logic [9:0]  R_LOW     = 10'd508;
  localparam logic [9:0]  R_HIGH    = 10'd516;
  localparam logic [4:0]  CODE_MID  = 5'd16;

  // the first active falling edge after reset release is the third one
  localparam logic [4:0]  WAIT_LAST = 5'd14;
  localparam logic [4:0]  LAST_MOD  = 5'd17;
  localparam logic [4:0]  LAST_LN   = 5'd11;

  function automatic logic [4:0] code_up(input logic [4:0] code);
    code_up = (code == 5'd31) ? code : code + 5'd1;
  endfunction

  // reset: asserted at once, released on the second falling edge
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // sequencer state
  logic [1:0]  phase;
  logic [4:0]  slot;
  logic [1:0]  state;
  logic [2:0]  test_active;
  logic [9:0]  level;
  logic [4:0]  kept;
  logic [1:0]  votes;
  logic        up_first, up_second, down_first;
  logic        open_req, top_n, top_p;
  logic        enable_a, enable_b;
  logic [4:0]  ta_mod, tb_mod, ta_ln;

  // decisions
  logic        decision_cal, decision_conv, majority, moderate;
  logic [4:0]  trial, final_code;
  logic [4:0]  last_slot;

  assign moderate     = (state != 2'd2);
  assign last_slot    = moderate ? LAST_MOD : LAST_LN;
  assign decision_cal = (state == 2'd1) ? db : da;
  assign majority     = votes[1] | (votes[0] & decision_cal);
  assign trial        = (state == 2'd1) ? code_b : code_a;

  // the search's next trial and final code for either decision, so that the decision only selects
  function automatic logic [9:0] search_next(input logic [4:0] at, input logic mode_moderate,
                                             input logic [4:0] held, input logic [1:0] count,
                                             input logic [4:0] current, input logic up_1,
                                             input logic up_2, input logic down_1, input logic d);
    logic       vote;
    logic [4:0] next, last;
    vote = count[1] | (count[0] & d);
    next = current;
    case (at)
      5'd3: next = {d, 4'b1000};
      5'd4: next = {held[4], d, 3'b100};
      5'd5: next = {held[4:3], d, 2'b10};
      default: ;
    endcase
    if (mode_moderate) begin
      case (at)
        5'd10:        next = {held[4:2], vote, 1'b1};
        5'd13:        next = code_up({held[4:1], vote});
        5'd14, 5'd16: next = held;
        5'd15:        next = code_up(held);
        default: ;
      endcase
      if (up_1 && up_2 && held != 5'd31)   last = held + 5'd1;
      else if (!down_1 && !d && held != 5'd0) last = held - 5'd1;
      else                                  last = held;
    end else begin
      case (at)
        5'd8:  next = {held[4:2], d, 1'b1};
        5'd9:  next = code_up({held[4:1], d});
        5'd10: next = held;
        default: ;
      endcase
      if (up_1 && held != 5'd31)    last = held + 5'd1;
      else if (!d && held != 5'd0)  last = held - 5'd1;
      else                          last = held;
    end
    search_next = {next, last};
  endfunction

  logic [4:0] next_trial, trial_one, trial_zero, final_one, final_zero;

  assign {trial_one, final_one}   = search_next(slot, moderate, kept, votes, trial, up_first, up_second,
                                                down_first, 1'b1);
  assign {trial_zero, final_zero} = search_next(slot, moderate, kept, votes, trial, up_first, up_second,
                                                down_first, 1'b0);
  assign next_trial = decision_cal ? trial_one : trial_zero;
  assign final_code = decision_cal ? final_one : final_zero;

  // both candidate words of a conversion step are ready before the edge
  logic [9:0]  level_up, level_down;
  logic [21:0] word_up, word_down;

  sar_ctrl_candidates candidates (
    .step       (slot[3:0]),
    .level      (level),
    .word       (bit_p),
    .level_up   (level_up),
    .level_down (level_down),
    .word_up    (word_up),
    .word_down  (word_down)
  );

  assign decision_conv = (slot <= 5'd4) ? (winb ? db : da) : da;

  // boundary: a conversion ends, calibration ends or is skipped, or a test state changes
  logic boundary, cal_finish, ln_pending;
  logic store_mod, store_b, store_ln, store_dout;
  logic test_request, low_noise, test_on_a, window;
  logic [4:0] ta_ln_now;

  // a kept code is stored from kept one edge after its search ends, so no store sees its data move
  assign cal_finish = (phase == CAL) && (state == 2'd2) && (slot == LAST_LN);
  assign store_mod  = (phase == CAL) && (state == 2'd1) && (slot == 5'd1);
  assign store_b    = (phase == CAL) && (state == 2'd2) && (slot == 5'd1);
  assign store_ln   = ln_pending;
  assign store_dout = (phase == CONV) && (slot == 5'd10);
  assign ta_ln_now  = cal_finish ? final_code : ln_pending ? kept : ta_ln;

  assign window = ((slot >= 5'd2) && (slot <= 5'd4)) || ((slot >= 5'd7) && (slot < last_slot));

  assign test_request = (test != 3'd0) && (test != 3'd7);
  assign low_noise    = (test == 3'd3) || (test == 3'd6);
  assign test_on_a    = (test_active != 3'd2) && (test_active != 3'd5);

  always_comb begin
    case (phase)
      WAIT:    boundary = (slot == 5'd0) && !cal_en;
      CAL:     boundary = cal_finish;
      CONV:    boundary = (slot == 5'd10);
      default: boundary = (test != test_active);
    endcase
  end

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase       <= WAIT;
      slot        <= 5'd0;
      state       <= 2'd0;
      test_active <= 3'd0;
      level       <= R_MID;
      bit_p       <= WORD_MID;
      kept        <= 5'd0;
      votes       <= 2'd0;
      up_first    <= 1'b0;
      up_second   <= 1'b0;
      down_first  <= 1'b0;
      code_a      <= CODE_MID;
      code_b      <= CODE_MID;
      mod_a       <= 1'b0;
      ln_a        <= 1'b0;
      mod_b       <= 1'b0;
      ln_b        <= 1'b0;
      shift_a     <= 1'b0;
      shift_b     <= 1'b0;
      half_a      <= 1'b0;
      half_b      <= 1'b0;
      smp         <= 1'b0;
      top_n       <= 1'b1;
      open_req    <= 1'b0;
      enable_a    <= 1'b0;
      enable_b    <= 1'b0;
      dvalid      <= 1'b0;
      caldone     <= 1'b0;
      ln_pending  <= 1'b0;
    end else if (boundary) begin
      caldone    <= 1'b1;
      dvalid     <= store_dout;
      ln_pending <= cal_finish;
      open_req   <= 1'b0;
      top_n      <= 1'b1;
      if (cal_finish) kept <= final_code;
      if (test_request) begin
        phase       <= TEST;
        slot        <= 5'd1;
        test_active <= test;
        bit_p       <= WORD_MID;
        smp         <= 1'b0;
        enable_a    <= 1'b0;
        enable_b    <= 1'b0;
        mod_a       <= !low_noise;
        ln_a        <= low_noise;
        mod_b       <= !low_noise;
        ln_b        <= 1'b0;
        shift_a     <= (test == 3'd1) || (test == 3'd2) || (test == 3'd5);
        shift_b     <= (test == 3'd1) || (test == 3'd2) || (test == 3'd4);
        half_a      <= (test == 3'd4) || (test == 3'd6);
        half_b      <= (test == 3'd5);
        code_a      <= (test == 3'd3) ? ta_ln_now : ((test == 3'd4) || (test == 3'd6)) ? CODE_MID : ta_mod;
        code_b      <= (test == 3'd5) ? CODE_MID : tb_mod;
      end else begin
        phase       <= CONV;
        slot        <= 5'd11;
        test_active <= 3'd0;
        smp         <= 1'b1;
        enable_a    <= 1'b0;
        enable_b    <= 1'b0;
        mod_a       <= 1'b1;
        ln_a        <= 1'b0;
        mod_b       <= 1'b1;
        ln_b        <= 1'b0;
        shift_a     <= 1'b1;
        shift_b     <= 1'b1;
        half_a      <= 1'b0;
        half_b      <= 1'b0;
        code_a      <= ta_mod;
        code_b      <= tb_mod;
      end
    end else begin
      ln_pending <= 1'b0;
      dvalid     <= 1'b0;
      case (phase)

        // bias wait, inputs shorted, both preamplifiers on as in the race, A set up for its search
        WAIT: begin
          if (slot == 5'd0) begin
            mod_a   <= 1'b1;
            shift_a <= 1'b1;
            half_a  <= 1'b1;
            code_a  <= CODE_MID;
            mod_b   <= 1'b1;
            shift_b <= 1'b1;
            half_b  <= 1'b1;
            code_b  <= CODE_MID;
          end
          if (slot == WAIT_LAST) begin
            phase <= CAL;
            slot  <= 5'd1;
          end else begin
            slot <= slot + 5'd1;
          end
        end

        CAL: begin
          slot <= slot + 5'd1;
          case (slot)
            5'd1, 5'd6: open_req <= 1'b1;
            5'd2, 5'd7: begin
              open_req <= 1'b0;
              top_n    <= 1'b0;
              bit_p    <= (state == 2'd0) ? WORD_LOW : (state == 2'd1) ? WORD_HIGH : WORD_MID;
              votes    <= 2'd0;
            end
            5'd3: kept <= {decision_cal, 4'b0000};
            5'd4: kept <= {kept[4], decision_cal, 3'b000};
            5'd5: begin
              kept  <= {kept[4:3], decision_cal, 2'b00};
              top_n <= 1'b1;
              bit_p <= WORD_MID;
            end
            default: ;
          endcase

          if (moderate) begin
            case (slot)
              5'd8, 5'd9, 5'd11, 5'd12: votes <= votes + {1'b0, decision_cal};
              5'd10: begin
                kept  <= {kept[4:2], majority, 1'b0};
                votes <= 2'd0;
              end
              5'd13: kept <= {kept[4:1], majority};
              5'd14: up_first   <= decision_cal;
              5'd15: down_first <= decision_cal;
              5'd16: up_second  <= decision_cal;
              default: ;
            endcase
          end else begin
            case (slot)
              5'd8:  kept     <= {kept[4:2], decision_cal, 1'b0};
              5'd9:  kept     <= {kept[4:1], decision_cal};
              5'd10: up_first <= decision_cal;
              default: ;
            endcase
          end

          // trial code on the searching comparator, half cell on
          if (state == 2'd1) code_b <= next_trial;
          else               code_a <= next_trial;

          enable_a <= (state != 2'd1) && window;
          enable_b <= (state == 2'd1) && window;

          // next state: its first trial code, top plates closed over the mid-scale word
          if (slot == last_slot) begin
            kept     <= final_code;
            slot     <= 5'd1;
            state    <= state + 2'd1;
            top_n    <= 1'b1;
            bit_p    <= WORD_MID;
            enable_a <= 1'b0;
            enable_b <= 1'b0;
            // A keeps running with its new code while B searches, as in the race
            if (state == 2'd0) begin
              half_a  <= 1'b0;
              code_a  <= final_code;
              code_b  <= CODE_MID;
            end else begin
              mod_b   <= 1'b0;
              shift_b <= 1'b0;
              half_b  <= 1'b0;
              mod_a   <= 1'b0;
              ln_a    <= 1'b1;
              shift_a <= 1'b0;
              half_a  <= 1'b1;
              code_a  <= CODE_MID;
            end
          end
        end

        CONV: begin
          slot <= (slot == 5'd13) ? 5'd0 : slot + 5'd1;
          if (slot <= 5'd9) begin
            level <= decision_conv ? level_up : level_down;
            bit_p <= decision_conv ? word_up : word_down;
          end
          if (slot == 5'd4) begin
            mod_a   <= 1'b0;
            ln_a    <= 1'b1;
            shift_a <= 1'b0;
            code_a  <= ta_ln;
            mod_b   <= 1'b0;
            shift_b <= 1'b0;
          end
          if (slot == 5'd12) open_req <= 1'b1;
          if (slot == 5'd13) begin
            open_req <= 1'b0;
            top_n    <= 1'b0;
            smp      <= 1'b0;
            level    <= R_MID;
            bit_p    <= WORD_MID;
          end
          enable_a <= (slot == 5'd13) || (slot <= 5'd9);
          enable_b <= (slot == 5'd13) || (slot <= 5'd3);
        end

        // test state: one sample with inputs shorted, then the chosen latch runs every clock
        default: begin
          case (slot)
            5'd1: begin
              open_req <= 1'b1;
              slot     <= 5'd2;
            end
            5'd2: begin
              open_req <= 1'b0;
              top_n    <= 1'b0;
              bit_p    <= (test_active == 3'd1) ? WORD_LOW : (test_active == 3'd2) ? WORD_HIGH : WORD_MID;
              level    <= (test_active == 3'd1) ? R_LOW : (test_active == 3'd2) ? R_HIGH : R_MID;
              slot     <= 5'd3;
            end
            default: ;
          endcase
          if (slot != 5'd1) begin
            enable_a <= test_on_a;
            enable_b <= !test_on_a;
          end
        end
      endcase
    end
  end

  // top-plate switches open on a rising edge, the sampling instant
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) top_p <= 1'b1;
    else          top_p <= ~open_req;

  assign top = top_n & top_p;

  // latch clocks: clk gated by enables that change only while clk is low
  assign latch_a = clk & enable_a;
  assign latch_b = clk & enable_b;

  assign bit_n = ~bit_p;

  // holding registers on gated clocks; their data are steady at the edge that loads them
  logic clk_inv, gclk_mod, gclk_b, gclk_ln, gclk_dout;

  assign clk_inv = ~clk;

  // the gates also pass the clock while the first reset stage is low, so the holding registers see an edge under
  // reset. A reset that is low from power-up gives Verilator's asynchronous reset no edge, and the trim codes then
  // kept their power-up zeros with CAL_EN low. The last pulse comes one edge before reset_n rises.
  logic reset_clocking;

  assign reset_clocking = ~reset_sync[0];

  sar_ctrl_clock_gate gate_mod  (.clock(clk_inv), .enable(store_mod | reset_clocking),  .gated(gclk_mod));
  sar_ctrl_clock_gate gate_b    (.clock(clk_inv), .enable(store_b | reset_clocking),    .gated(gclk_b));
  sar_ctrl_clock_gate gate_ln   (.clock(clk_inv), .enable(store_ln | reset_clocking),   .gated(gclk_ln));
  sar_ctrl_clock_gate gate_dout (.clock(clk_inv), .enable(store_dout | reset_clocking), .gated(gclk_dout));

  always_ff @(posedge gclk_mod or negedge reset_n)
    if (!reset_n) ta_mod <= CODE_MID;
    else          ta_mod <= kept;

  always_ff @(posedge gclk_b or negedge reset_n)
    if (!reset_n) tb_mod <= CODE_MID;
    else          tb_mod <= kept;

  always_ff @(posedge gclk_ln or negedge reset_n)
    if (!reset_n) ta_ln <= CODE_MID;
    else          ta_ln <= kept;

  always_ff @(posedge gclk_dout or negedge reset_n)
    if (!reset_n) dout <= 10'd0;
    else          dout <= level - 10'd1 + {9'd0, da};

endmodule

// kept apart in synthesis, so that the decision stays a select behind the adders
(* keep_hierarchy *)
module sar_ctrl_candidates (
  input  logic [3:0]  step,
  input  logic [9:0]  level,
  input  logic [21:0] word,
  output logic [9:0]  level_up,
  output logic [9:0]  level_down,
  output logic [21:0] word_up,
  output logic [21:0] word_down
);

  function automatic logic [7:0] step_size(input logic [3:0] k);
    case (k)
      4'd0:    step_size = 8'd228;
      4'd1:    step_size = 8'd136;
      4'd2:    step_size = 8'd68;
      4'd3:    step_size = 8'd34;
      4'd4:    step_size = 8'd18;
      4'd5:    step_size = 8'd13;
      4'd6:    step_size = 8'd7;
      4'd7:    step_size = 8'd4;
      4'd8:    step_size = 8'd2;
      default: step_size = 8'd1;
    endcase
  endfunction

  logic [7:0] size;

  assign size       = step_size(step);
  assign level_up   = level + {2'b00, size};
  assign level_down = level - {2'b00, size};
  assign word_up    = word | (22'd1 << {step, 1'b1});
  assign word_down  = word & ~(22'd1 << {step, 1'b0});

endmodule

module sar_ctrl_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated
);

  logic enable_held;

  always_latch
    if (!clock) enable_held = enable;

  assign gated = clock & enable_held;

endmodule
