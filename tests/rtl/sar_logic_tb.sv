// SAR controller sequence test

`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 15.38;
  localparam int CYCLES = 13;
  localparam int FIRST_RUN = 260;
  localparam int SECOND_RUN = 200;
  localparam int CONSTANT_RUN = 20;
  localparam int MODEL_RUN = 60;
  localparam int COARSE_UPDATES = 80;
  // Model vectors hold levels and offsets in 1/256 LSB
  localparam real VECTOR_SCALE = 256.0;

  // Checks
  typedef enum int {
    RESET_STATE,
    ASYNC_RESET,
    KNOWN_OUTPUTS,
    ALTERNATION,
    SAMPLE_WINDOW,
    SHORT_WINDOW,
    CAL_FIRING,
    PUMP_PULSE,
    SATURATED_SKIP,
    COARSE_WINDOW,
    COARSE_STEADY,
    PULSE_COUNTS,
    VALID_STROBE,
    VALID_INTERVAL,
    DAC_SWITCHING,
    DATA_HELD,
    CODE_ONES,
    CODE_ZEROS,
    CODE_PATTERNS,
    VALID_CONSTANT,
    CODE_COMPARATOR,
    MODEL_VECTORS,
    MODEL_CODE,
    MODEL_UPDATE,
    MODEL_COARSE,
    CHECK_COUNT
  } check_t;

  string check_name [CHECK_COUNT] = '{
    "reset state", "asynchronous reset", "known outputs", "comparator alternation",
    "sample window", "short window", "calibrating firing", "pump pulse",
    "no pump after a saturated conversion", "coarse window", "coarse steady during pump", "one pulse per conversion",
    "valid strobe", "valid every 13 cycles", "DAC switching", "data held between strobes",
    "all decisions high give 1023", "all decisions low give 0", "code patterns",
    "one valid per conversion with constant input", "codes from the comparator model",
    "numpy model vectors read", "codes against the numpy model", "pump updates against the numpy model",
    "coarse steps against the numpy model"
  };
  int evaluated [CHECK_COUNT];
  int mismatches [CHECK_COUNT];

  import "DPI-C" function void report_verdict(input int failed);

  // Device under test
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp_a = 1'b0;
  logic       cmp_b = 1'b0;
  logic       sample, short, clk_a, clk_b, pump_a, pump_b, coarse_a, coarse_b, valid;
  logic [8:0] dp_h, dp_l, dn_h, dn_l;
  logic [9:0] data;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // Comparator models
  typedef enum int {SCRIPTED, CONSTANT, BEHAVIOURAL, MODEL} mode_t;

  mode_t      mode = SCRIPTED;
  bit         constant_level = 1'b0;
  real        level [0:FIRST_RUN - 1];
  real        input_level = 0.0;
  real        held_input = 0.0;
  real        offset_a = 0.0;
  real        offset_b = 0.0;

  // Numpy model run
  logic [127:0] vectors [0:FIRST_RUN - 1];
  int         model_count = 0;
  bit         model_update [0:FIRST_RUN - 1];
  bit         model_coarse [0:FIRST_RUN - 1];

  // Reference state
  bit         running = 1'b0;
  int         conversion = 0;
  int         cycle = 0;
  logic [9:0] code [0:FIRST_RUN - 1];
  logic [9:0] held_data = '0;
  logic [15:0] lfsr = 16'hACE1;
  int         calibrations_a = 0;
  int         calibrations_b = 0;
  int         coarse_pulses_a = 0;
  int         coarse_pulses_b = 0;
  int         fine_pulses_a = 0;
  int         fine_pulses_b = 0;
  bit         coarse_after_fine = 1'b0;
  int         skipped [2][2];
  realtime    last_valid = 0;
  int         valid_strobes = 0;

  function automatic void expect_that(check_t id, bit ok, string detail);
    evaluated[id]++;
    if (!ok) begin
      mismatches[id]++;
      if (mismatches[id] <= 3)
        $display("  mismatch in %s at %0t: %s", check_name[id], $realtime, detail);
    end
  endfunction

  function automatic logic [9:0] next_random();
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    return lfsr[9:0];
  endfunction

  // Pick the code for every conversion
  function automatic void plan_codes(bit first);
    for (int n = 0; n < FIRST_RUN; n++) begin
      if (first && n < 20)
        code[n] = 10'd1023;
      else if (first && n < 40)
        code[n] = 10'd0;
      else if (!first && n >= 150 && n < 160)
        code[n] = 10'd1023;
      else if (!first && n >= 160 && n < 170)
        code[n] = 10'd0;
      else if (n < 46)
        code[n] = n[0] ? 10'h155 : 10'h2AA;
      else if (n == 46)
        code[n] = 10'd512;
      else if (n == 47)
        code[n] = 10'd511;
      else
        code[n] = next_random();
    end
  endfunction

  // Conversions that must move no pump
  function automatic bit saturated(logic [9:0] value);
    return value == 10'd0 || value == 10'd1023;
  endfunction

  // Code of an ideal converter
  function automatic logic [9:0] ideal_code(real vin);
    if (vin + 512.0 < 0.0)
      return 10'd0;
    if (vin + 512.0 >= 1023.0)
      return 10'd1023;
    return 10'($rtoi(vin + 512.0));
  endfunction

  // Pick input levels in LSB and their codes
  // Levels stay off the integer thresholds, where a comparator without offset is ambiguous.
  function automatic void plan_levels(int count);
    real fixed [13] = '{-600.3, -511.5, -510.5, -256.5, -0.25, 0.25, 0.75, 170.5, 255.5, 256.5,
                        510.5, 511.5, 600.3};
    for (int n = 0; n < count; n++) begin
      if (n < 13)
        level[n] = fixed[n];
      else
        level[n] = real'(next_random()) - 512.0 + 0.5;
      code[n] = ideal_code(level[n]);
    end
  endfunction

  // Differential top-plate voltage in LSB after sampling input_level
  // Each half of capacitor K moves the top plate by 2^(K-1) LSB, and the drivers invert the controls.
  function automatic real residue();
    real sum = held_input;
    for (int k = 0; k < 9; k++)
      sum += real'(1 << k) * (real'(dn_h[k]) + real'(dn_l[k]) - real'(dp_h[k]) - real'(dp_l[k])) / 2.0;
    return sum;
  endfunction

  // Decision that the firing comparator returns in a cycle
  function automatic bit decision_for(int n, int c);
    if (c >= 2 && c <= 11)
      return code[n][11 - c];
    return n[1];
  endfunction

  // Model the comparators
  // The comparator that is not firing returns the opposite decision, so that a capture from the wrong one shows up.
  always @(posedge clk) begin
    bit decision;
    #2;
    if (running && mode == CONSTANT) begin
      cmp_a = constant_level;
      cmp_b = constant_level;
    end else if (running) begin
      if (mode == SCRIPTED)
        decision = decision_for(conversion, cycle);
      else if (mode == MODEL)
        decision = (short ? 0.0 : residue()) + (clk_a ? offset_a : offset_b) > 0.0;
      else
        decision = !short && residue() > 0.0;
      cmp_a = clk_a ? decision : !decision;
      cmp_b = clk_b ? decision : !decision;
    end else begin
      cmp_a = 1'b0;
      cmp_b = 1'b0;
    end
  end

  // Sample the model input
  always @(negedge sample) held_input = input_level;

  // Count output pulses
  int rises_sample, rises_short, rises_clk_a, rises_clk_b, rises_pump_a, rises_pump_b, rises_valid;

  always @(posedge sample) rises_sample++;
  always @(posedge short)  rises_short++;
  always @(posedge clk_a)  rises_clk_a++;
  always @(posedge clk_b)  rises_clk_b++;
  always @(posedge pump_a) rises_pump_a++;
  always @(posedge pump_b) rises_pump_b++;

  always @(posedge valid) begin
    rises_valid++;
    if (running && valid_strobes > 0)
      expect_that(VALID_INTERVAL, $realtime - last_valid > CYCLES * PERIOD - 0.01
                                  && $realtime - last_valid < CYCLES * PERIOD + 0.01,
                  $sformatf("strobes %0.2f ns apart", $realtime - last_valid));
    last_valid = $realtime;
    valid_strobes++;
  end

  // Watch the coarse flags during pump pulses
  always @(coarse_a) if (running) expect_that(COARSE_STEADY, !pump_a, "coarse_a moved during pump_a");
  always @(coarse_b) if (running) expect_that(COARSE_STEADY, !pump_b, "coarse_b moved during pump_b");

  function automatic void clear_pulse_counts();
    rises_sample = 0;
    rises_short = 0;
    rises_clk_a = 0;
    rises_clk_b = 0;
    rises_pump_a = 0;
    rises_pump_b = 0;
    rises_valid = 0;
  endfunction

  function automatic void check_pulse_counts(int n);
    bit x_is_a = n % 2 == 0;
    bit update = !saturated(code[n % FIRST_RUN]);
    expect_that(PULSE_COUNTS, rises_sample == 1, $sformatf("%0d sample pulses", rises_sample));
    expect_that(PULSE_COUNTS, rises_short == 1, $sformatf("%0d short pulses", rises_short));
    expect_that(PULSE_COUNTS, rises_valid == 1, $sformatf("%0d valid pulses", rises_valid));
    expect_that(PULSE_COUNTS, rises_clk_a == (x_is_a ? 6 : 5), $sformatf("%0d clk_a pulses", rises_clk_a));
    expect_that(PULSE_COUNTS, rises_clk_b == (x_is_a ? 5 : 6), $sformatf("%0d clk_b pulses", rises_clk_b));
    expect_that(PULSE_COUNTS, rises_pump_a == (x_is_a && update ? 1 : 0),
                $sformatf("conversion %0d: %0d pump_a pulses", n, rises_pump_a));
    expect_that(PULSE_COUNTS, rises_pump_b == (!x_is_a && update ? 1 : 0),
                $sformatf("conversion %0d: %0d pump_b pulses", n, rises_pump_b));
  endfunction

  // Check every output in one half cycle
  // Slot s is the half cycle that starts at s * T / 2 into the conversion.
  function automatic void check_slot(int n, int c, int s);
    bit         x_is_a = n % 2 == 0;
    bit         update = !saturated(code[n % FIRST_RUN]);
    bit         fire_x = c >= 2 && c % 2 == 0;
    bit         fire_y = c >= 3 && c <= 11 && c % 2 == 1;
    bit         exp_clk_a = x_is_a ? fire_x : fire_y;
    bit         exp_clk_b = x_is_a ? fire_y : fire_x;
    logic [8:0] exp_dp_h = '0;
    logic [8:0] exp_dp_l = '1;
    logic [8:0] exp_dn_h = '0;
    logic [8:0] exp_dn_l = '1;

    expect_that(KNOWN_OUTPUTS, !$isunknown({sample, short, clk_a, clk_b, pump_a, pump_b, coarse_a,
                                            coarse_b, dp_h, dp_l, dn_h, dn_l, data, valid}),
                "unknown output");

    expect_that(ALTERNATION, clk_a == exp_clk_a && clk_b == exp_clk_b,
                $sformatf("conversion %0d slot %0d clk_a %b clk_b %b", n, s, clk_a, clk_b));
    if (c == 12)
      expect_that(CAL_FIRING, (x_is_a ? clk_a && !clk_b : clk_b && !clk_a),
                  $sformatf("conversion %0d slot %0d clk_a %b clk_b %b", n, s, clk_a, clk_b));

    expect_that(SAMPLE_WINDOW, sample == (s == 1 || s == 2), $sformatf("slot %0d sample %b", s, sample));
    expect_that(SHORT_WINDOW, short == (s >= 23), $sformatf("slot %0d short %b", s, short));
    expect_that(PUMP_PULSE, pump_a == (s == 25 && x_is_a && update) && pump_b == (s == 25 && !x_is_a && update),
                $sformatf("conversion %0d slot %0d pump_a %b pump_b %b", n, s, pump_a, pump_b));
    expect_that(VALID_STROBE, valid == (c == 12), $sformatf("slot %0d valid %b", s, valid));

    // Capacitor 8 - k switches on decision k at slot 2k + 5
    if (c > 0) begin
      for (int k = 0; k < 9; k++) begin
        if (s >= 2 * k + 5) begin
          if (code[n][9 - k]) begin
            exp_dp_h[8 - k] = 1'b1;
            exp_dn_l[8 - k] = 1'b0;
          end else begin
            exp_dp_l[8 - k] = 1'b0;
            exp_dn_h[8 - k] = 1'b1;
          end
        end
      end
    end
    expect_that(DAC_SWITCHING, dp_h == exp_dp_h && dp_l == exp_dp_l && dn_h == exp_dn_h && dn_l == exp_dn_l,
                $sformatf("conversion %0d slot %0d dp_h %b dp_l %b dn_h %b dn_l %b",
                          n, s, dp_h, dp_l, dn_h, dn_l));

    if (c < 12) begin
      expect_that(DATA_HELD, data == held_data, $sformatf("slot %0d data %0d, held %0d", s, data, held_data));
    end else if (s == 24) begin
      if (mode == MODEL)
        expect_that(MODEL_CODE, data == code[n],
                    $sformatf("conversion %0d at %0.4f LSB gave %0d, the model %0d", n, level[n], data, code[n]));
      else if (mode == BEHAVIOURAL)
        expect_that(CODE_COMPARATOR, data == code[n],
                    $sformatf("input %0.2f LSB gave %0d, expected %0d", level[n], data, code[n]));
      else if (code[n] == 10'd1023)
        expect_that(CODE_ONES, data == 10'd1023, $sformatf("data %0d", data));
      else if (code[n] == 10'd0)
        expect_that(CODE_ZEROS, data == 10'd0, $sformatf("data %0d", data));
      else
        expect_that(CODE_PATTERNS, data == code[n], $sformatf("data %0d, expected %0d", data, code[n]));
      held_data = data;
    end

    // Check a skipped update, by sign and comparator
    // The coarse flag must hold through it, so the window still ends after 80 updates made.
    if (s == 25 && !update) begin
      skipped[x_is_a][code[n % FIRST_RUN][0]]++;
      expect_that(SATURATED_SKIP, !pump_a && !pump_b,
                  $sformatf("conversion %0d with code %0d: pump_a %b pump_b %b", n, code[n % FIRST_RUN],
                            pump_a, pump_b));
      expect_that(COARSE_WINDOW, x_is_a ? coarse_a == (calibrations_a <= COARSE_UPDATES)
                                        : coarse_b == (calibrations_b <= COARSE_UPDATES),
                  $sformatf("conversion %0d: coarse flag moved on a skipped update", n));
    end

    // Check the update and its step against the model
    if (s == 25 && mode == MODEL) begin
      expect_that(MODEL_UPDATE, (x_is_a ? pump_a : pump_b) == model_update[n] && !(x_is_a ? pump_b : pump_a),
                  $sformatf("conversion %0d: pump_a %b pump_b %b, model update %b", n, pump_a, pump_b,
                            model_update[n]));
      if (model_update[n])
        expect_that(MODEL_COARSE, (x_is_a ? coarse_a : coarse_b) == model_coarse[n],
                    $sformatf("conversion %0d: coarse_a %b coarse_b %b, model coarse %b", n, coarse_a, coarse_b,
                              model_coarse[n]));
    end

    // Count calibrations and check the coarse flag of the pumping comparator
    if (s == 25 && update) begin
      if (x_is_a) begin
        calibrations_a++;
        if (coarse_a) coarse_pulses_a++; else fine_pulses_a++;
        if (coarse_a && fine_pulses_a > 0) coarse_after_fine = 1'b1;
        expect_that(COARSE_WINDOW, coarse_a == (calibrations_a <= COARSE_UPDATES),
                    $sformatf("update %0d of A with coarse_a %b", calibrations_a, coarse_a));
      end else begin
        calibrations_b++;
        if (coarse_b) coarse_pulses_b++; else fine_pulses_b++;
        if (coarse_b && fine_pulses_b > 0) coarse_after_fine = 1'b1;
        expect_that(COARSE_WINDOW, coarse_b == (calibrations_b <= COARSE_UPDATES),
                    $sformatf("update %0d of B with coarse_b %b", calibrations_b, coarse_b));
      end
    end
  endfunction

  function automatic void check_reset_state(check_t id);
    expect_that(id, !clk_a && !clk_b && !sample && !short && !pump_a && !pump_b && !valid,
                $sformatf("clk_a %b clk_b %b sample %b short %b pump_a %b pump_b %b valid %b",
                          clk_a, clk_b, sample, short, pump_a, pump_b, valid));
    expect_that(id, coarse_a === 1'b1 && coarse_b === 1'b1, "coarse low in reset");
    expect_that(id, dp_h === '0 && dn_h === '0 && dp_l === '1 && dn_l === '1, "DAC not in reset state");
    expect_that(KNOWN_OUTPUTS, !$isunknown({sample, short, clk_a, clk_b, pump_a, pump_b, coarse_a,
                                            coarse_b, dp_h, dp_l, dn_h, dn_l, data, valid}),
                "unknown output in reset");
  endfunction

  function automatic void check_coarse_totals(string run);
    $display("  %s: A took %0d coarse and %0d fine updates, B took %0d coarse and %0d fine",
             run, coarse_pulses_a, fine_pulses_a, coarse_pulses_b, fine_pulses_b);
    expect_that(COARSE_WINDOW, coarse_pulses_a == COARSE_UPDATES && fine_pulses_a > 0,
                $sformatf("A took %0d coarse updates", coarse_pulses_a));
    expect_that(COARSE_WINDOW, coarse_pulses_b == COARSE_UPDATES && fine_pulses_b > 0,
                $sformatf("B took %0d coarse updates", coarse_pulses_b));
    expect_that(COARSE_WINDOW, !coarse_after_fine, "coarse update after a fine one");
    $display("  %s: skipped updates of A %0d low and %0d high, of B %0d low and %0d high",
             run, skipped[1][0], skipped[1][1], skipped[0][0], skipped[0][1]);
    for (int comparator = 0; comparator < 2; comparator++)
      for (int sign = 0; sign < 2; sign++)
        expect_that(SATURATED_SKIP, skipped[comparator][sign] > 0,
                    $sformatf("%s: no saturated conversion of sign %0d on comparator %s", run, sign,
                              comparator == 1 ? "A" : "B"));
    clear_coarse_counts();
  endfunction

  function automatic void clear_coarse_counts();
    calibrations_a = 0;
    calibrations_b = 0;
    coarse_pulses_a = 0;
    coarse_pulses_b = 0;
    fine_pulses_a = 0;
    fine_pulses_b = 0;
    coarse_after_fine = 1'b0;
    skipped = '{'{0, 0}, '{0, 0}};
  endfunction

  // Run conversions from the first cycle 0 after a reset release
  task automatic run_conversions(int count, string run);
    held_data = '0;
    valid_strobes = 0;
    running = 1'b1;
    for (int n = 0; n < count; n++) begin
      for (int c = 0; c < CYCLES; c++) begin
        if (c > 0 || n > 0)
          @(posedge clk);
        conversion = n % FIRST_RUN;
        cycle = c;
        if (c == 0) begin
          input_level = level[conversion];
          if (mode == MODEL) begin
            offset_a = $itor($signed(vectors[conversion][95:64])) / VECTOR_SCALE;
            offset_b = $itor($signed(vectors[conversion][63:32])) / VECTOR_SCALE;
          end
          if (n > 0)
            check_pulse_counts(n - 1);
          clear_pulse_counts();
        end
        #1 check_slot(n, c, 2 * c);
        @(negedge clk);
        #1 check_slot(n, c, 2 * c + 1);
      end
      if ((n + 1) % 50 == 0)
        $display("  %s: conversion %0d of %0d", run, n + 1, count);
    end
  endtask

  // Release reset between edges and wait for cycle 0
  // Release comes through a two-stage synchronizer, so cycle 0 starts on the third rising edge.
  task automatic release_reset();
    @(negedge clk);
    #2 rst_n = 1'b1;
    repeat (3) @(posedge clk);
  endtask

  // Reset between two runs
  task automatic restart();
    @(negedge clk);
    #3 rst_n = 1'b0;
    running = 1'b0;
    repeat (2) @(posedge clk);
    clear_coarse_counts();
    release_reset();
    clear_pulse_counts();
  endtask

  // Read the numpy model's conversions
  // Each word holds the level, A's and B's offsets before the conversion, and the model's
  // code, update and step. A word without its valid bit ends the list.
  task automatic load_model(string path);
    for (int n = 0; n < FIRST_RUN; n++)
      vectors[n] = '0;
    $readmemh(path, vectors);
    model_count = 0;
    while (model_count < FIRST_RUN && vectors[model_count][31]) begin
      level[model_count] = $itor($signed(vectors[model_count][127:96])) / VECTOR_SCALE;
      code[model_count] = vectors[model_count][9:0];
      model_update[model_count] = vectors[model_count][14];
      model_coarse[model_count] = vectors[model_count][15];
      expect_that(MODEL_VECTORS, vectors[model_count][13] == (model_count % 2 == 0),
                  $sformatf("vector %0d: the model's X is not the controller's", model_count));
      model_count++;
    end
    expect_that(MODEL_VECTORS, model_count > 0, $sformatf("no vectors in %s", path));
  endtask

  // Run with both comparators held at one level
  task automatic run_constant(bit high, int count);
    string run = high ? "constant high" : "constant low";
    $display("%s: %0d conversions", run, count);
    for (int n = 0; n < count; n++)
      code[n] = high ? 10'd1023 : 10'd0;
    mode = CONSTANT;
    constant_level = high;
    restart();
    run_conversions(count, run);
    expect_that(VALID_CONSTANT, valid_strobes == count,
                $sformatf("%0d valid strobes in %0d conversions", valid_strobes, count));
  endtask

  initial begin
    $display("sar_logic sequence test");

    // Hold reset
    $display("reset");
    repeat (3) begin
      @(negedge clk);
      #1 check_reset_state(RESET_STATE);
      @(posedge clk);
      #1 check_reset_state(RESET_STATE);
    end

    // Run from reset
    $display("first run: %0d conversions", FIRST_RUN);
    plan_codes(1'b1);
    release_reset();
    clear_pulse_counts();
    run_conversions(FIRST_RUN, "first run");
    check_coarse_totals("first run");

    // Assert reset in the middle of a conversion
    $display("asynchronous reset in cycle 6");
    repeat (7) @(posedge clk);
    #3 rst_n = 1'b0;
    running = 1'b0;
    #0.5 check_reset_state(ASYNC_RESET);
    repeat (2) begin
      @(negedge clk);
      #1 check_reset_state(ASYNC_RESET);
      @(posedge clk);
      #1 check_reset_state(ASYNC_RESET);
    end

    // Run again from the second reset
    $display("second run: %0d conversions", SECOND_RUN);
    plan_codes(1'b0);
    release_reset();
    clear_pulse_counts();
    run_conversions(SECOND_RUN, "second run");
    check_coarse_totals("second run");

    // Hold the comparator outputs
    run_constant(1'b1, CONSTANT_RUN);
    run_constant(1'b0, CONSTANT_RUN);

    // Convert known levels through the comparator model
    $display("comparator model: %0d levels", MODEL_RUN);
    plan_levels(MODEL_RUN);
    mode = BEHAVIOURAL;
    restart();
    run_conversions(MODEL_RUN, "comparator model");

    // Convert the numpy model's input sequence with its offsets
    begin
      automatic string path;
      if (!$value$plusargs("vectors=%s", path))
        path = "build/rtl/model_vectors.hex";
      $display("numpy model: vectors from %s", path);
      load_model(path);
      if (model_count > 0) begin
        $display("numpy model: %0d conversions", model_count);
        mode = MODEL;
        restart();
        run_conversions(model_count, "numpy model");
      end
    end

    // Report
    begin
      automatic int passed = 0;
      automatic int failed = 0;
      for (int i = 0; i < CHECK_COUNT; i++) begin
        if (evaluated[i] > 0 && mismatches[i] == 0) begin
          passed++;
          $display("PASS %s (%0d samples)", check_name[i], evaluated[i]);
        end else begin
          failed++;
          $display("FAIL %s (%0d of %0d samples)", check_name[i], mismatches[i], evaluated[i]);
        end
      end
      $display("%0d passed, %0d failed", passed, failed);
      report_verdict(failed);
    end
  end

endmodule
