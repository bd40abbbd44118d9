// Self-checking testbench of abelia_cal around the VCO model at tt, ss_cold and ff_hot
`timescale 1ps/1fs

// The parameter files are macros because Icarus 13 passes on only a literal to the model's string
// parameter, not another parameter.
`ifndef TT_PARAMS
`define TT_PARAMS "tests/cases/model_tt.params"
`endif
`ifndef SS_COLD_PARAMS
`define SS_COLD_PARAMS "tests/cases/model_ss_cold.params"
`endif
`ifndef FF_HOT_PARAMS
`define FF_HOT_PARAMS "tests/cases/model_ff_hot.params"
`endif

module abelia_cal_tb;

  localparam int  HALF_PERIOD_PS = 15625;
  localparam real DIVIDED_UNIT_HZ = 16.0 * 32.0e6;
  localparam int  CORNERS = 3;
  localparam int  HOLD_CYCLES = 8;
  localparam int  CYCLE_LIMIT = 100000;

  localparam int TT = 0;
  localparam int SS_COLD = 1;
  localparam int FF_HOT = 2;

  // pins
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [6:0]  window = 7'd64;
  logic [11:0] ratio = 12'd305;
  logic        div_clk;
  logic [4:0]  code;
  logic        done, error;
  logic [9:0]  count;

  always #HALF_PERIOD_PS ref_clk = ~ref_clk;

  abelia_cal cal (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .div_clk (div_clk),
    .window  (window),
    .ratio   (ratio),
    .code    (code),
    .done    (done),
    .error   (error),
    .count   (count)
  );

  // oscillators, one a corner, all following the logic's code
  logic oscillator_tt = 1'b0, oscillator_ss_cold = 1'b0, oscillator_ff_hot = 1'b0;
  logic divided_tt, divided_ss_cold, divided_ff_hot;
  real  freq_tt, freq_ss_cold, freq_ff_hot;
  real  amplitude_tt, amplitude_ss_cold, amplitude_ff_hot;
  int   corner_in_use = TT;

  abelia_vco_model #(.PARAMS(`TT_PARAMS)) vco_tt (
    .enable(oscillator_tt), .code(code), .div_out(divided_tt),
    .freq_hz(freq_tt), .amplitude_v(amplitude_tt));
  abelia_vco_model #(.PARAMS(`SS_COLD_PARAMS)) vco_ss_cold (
    .enable(oscillator_ss_cold), .code(code), .div_out(divided_ss_cold),
    .freq_hz(freq_ss_cold), .amplitude_v(amplitude_ss_cold));
  abelia_vco_model #(.PARAMS(`FF_HOT_PARAMS)) vco_ff_hot (
    .enable(oscillator_ff_hot), .code(code), .div_out(divided_ff_hot),
    .freq_hz(freq_ff_hot), .amplitude_v(amplitude_ff_hot));

  assign div_clk = corner_in_use == TT      ? divided_tt :
                   corner_in_use == SS_COLD ? divided_ss_cold : divided_ff_hot;

  // idle copies that tabulate each corner's frequency against code
  logic [4:0] probe_code = '0;
  logic       probe_enable = 1'b0;
  logic       probe_divided_tt, probe_divided_ss_cold, probe_divided_ff_hot;
  real        probe_freq_tt, probe_freq_ss_cold, probe_freq_ff_hot;
  real        probe_amplitude_tt, probe_amplitude_ss_cold, probe_amplitude_ff_hot;

  abelia_vco_model #(.PARAMS(`TT_PARAMS)) probe_tt (
    .enable(probe_enable), .code(probe_code), .div_out(probe_divided_tt),
    .freq_hz(probe_freq_tt), .amplitude_v(probe_amplitude_tt));
  abelia_vco_model #(.PARAMS(`SS_COLD_PARAMS)) probe_ss_cold (
    .enable(probe_enable), .code(probe_code), .div_out(probe_divided_ss_cold),
    .freq_hz(probe_freq_ss_cold), .amplitude_v(probe_amplitude_ss_cold));
  abelia_vco_model #(.PARAMS(`FF_HOT_PARAMS)) probe_ff_hot (
    .enable(probe_enable), .code(probe_code), .div_out(probe_divided_ff_hot),
    .freq_hz(probe_freq_ff_hot), .amplitude_v(probe_amplitude_ff_hot));

  real table_hz [CORNERS][32];

  // corner helpers
  function automatic string corner_name(input int corner);
    case (corner)
      TT:      return "tt";
      SS_COLD: return "ss_cold";
      default: return "ff_hot";
    endcase
  endfunction

  function automatic real running_freq(input int corner);
    case (corner)
      TT:      return freq_tt;
      SS_COLD: return freq_ss_cold;
      default: return freq_ff_hot;
    endcase
  endfunction

  function automatic logic divided(input int corner);
    case (corner)
      TT:      return divided_tt;
      SS_COLD: return divided_ss_cold;
      default: return divided_ff_hot;
    endcase
  endfunction

  task automatic set_oscillator(input int corner, input logic on);
    case (corner)
      TT:      oscillator_tt = on;
      SS_COLD: oscillator_ss_cold = on;
      default: oscillator_ff_hot = on;
    endcase
  endtask

  // target in ratio units (1/64 of 16 x f_ref) for a frequency
  function automatic real ratio_of(input real freq_hz);
    return freq_hz * 64.0 / DIVIDED_UNIT_HZ;
  endfunction

  // checks
  int    checks = 0;
  int    failures = 0;
  string case_name = "";
  int    case_checks, case_failures;

  function automatic void check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  task automatic start_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
  endtask

  task automatic end_case(input string result);
    $display("%-22s %s, %0d checks, %0d failed", case_name, result, case_checks, case_failures);
  endtask

  function automatic bit outputs_are(input int expected_code, input bit expected_done,
                                     input bit expected_error, input int expected_count);
    return code === expected_code[4:0] && done === expected_done && error === expected_error &&
           count === expected_count[9:0];
  endfunction

  // Icarus 13 reads $isunknown of a concatenation of these nets as 1, so each is tested alone.
  function automatic bit outputs_unknown();
    return $isunknown(code) || $isunknown(done) || $isunknown(error) || $isunknown(count);
  endfunction

  function automatic string outputs_text();
    return $sformatf("code %0d, done %0d, error %0d, count %0d", code, done, error, count);
  endfunction

  // watchdog
  initial begin
    repeat (CYCLE_LIMIT) @(posedge ref_clk);
    $fatal(1, "abelia_cal_tb: no end after %0d reference cycles", CYCLE_LIMIT);
  end

  // sampling
  // Outputs are read on the falling edge, half a cycle after the edge that set them. A sample
  // index counts the rising edges since the start, so sample 0 follows the first one.
  int sample_index;
  int last_sample;
  int drop_sample;
  int drop_corner;

  task automatic step(output bit go_on);
    if (last_sample >= 0 && sample_index >= last_sample) begin
      go_on = 1'b0;
    end else begin
      @(negedge ref_clk);
      sample_index++;
      go_on = 1'b1;
      if (sample_index == drop_sample) begin
        enable = 1'b0;
        set_oscillator(drop_corner, 1'b0);
        last_sample = sample_index + 2;
      end
    end
  endtask

  // one search, from enable rising or rst_n released on the falling edge just before
  // The reference follows the rule: the first trial 6 edges after the start, window + 3 cycles a
  // bit, and the bit kept when count x 64 > ratio x window. After each decision it takes the
  // trial that the logic actually set, so a wrong decision is counted once. Windows from `alive`
  // on run with the oscillator stopped.
  task automatic check_search(input int corner, input int width, input int target,
                              input int alive, input int last, input int drop,
                              output int final_code, output int first_count);
    bit    go_on, held, too_fast;
    int    previous, trial, kept, kept_next, bit_index, expected, counted;
    real   freq_hz, ideal;
    string first_bad, relation, outcome;

    sample_index = -1;
    last_sample = last;
    drop_sample = drop;
    drop_corner = corner;
    final_code = -1;
    first_count = -1;
    previous = count;

    // synchroniser and wait
    held = 1'b1;
    first_bad = "";
    for (int n = 0; n < 5; n++) begin
      step(go_on);
      if (!go_on) return;
      if (!outputs_are(0, 0, 0, previous) && held) begin
        held = 1'b0;
        first_bad = $sformatf(", edge %0d: %s", n + 1, outputs_text());
      end
    end
    check(held, $sformatf("code 0, done 0, error 0 and count %0d for 5 edges after the start%s",
                          previous, first_bad));

    step(go_on);
    if (!go_on) return;
    check(outputs_are(16, 0, 0, previous), $sformatf("first trial 16 on the sixth edge, got %s",
                                                     outputs_text()));
    trial = outputs_unknown() ? 16 : code;
    kept = 0;
    counted = previous;

    for (int number = 1; number <= 5; number++) begin
      bit_index = 5 - number;

      // window
      held = 1'b1;
      first_bad = "";
      for (int cycle = 1; cycle <= width + 2; cycle++) begin
        step(go_on);
        if (!go_on) return;
        if (cycle == 1) freq_hz = running_freq(corner);
        if (!outputs_are(trial, 0, 0, counted) && held) begin
          held = 1'b0;
          first_bad = $sformatf(", cycle %0d: %s", cycle, outputs_text());
        end
      end
      check(held, $sformatf("window %0d holds trial %0d and count %0d%s", number, trial, counted,
                            first_bad));

      // decision
      step(go_on);
      if (!go_on) return;
      if (outputs_unknown()) begin
        check(1'b0, $sformatf("window %0d ends with unknown outputs: %s", number, outputs_text()));
        return;
      end
      counted = count;
      if (number == 1) first_count = counted;

      if (number > alive) begin
        check(counted == 0,
              $sformatf("window %0d (trial %0d) with the oscillator stopped counts %0d", number,
                        trial, counted));
      end else begin
        ideal = freq_hz * width / DIVIDED_UNIT_HZ;
        check(counted - ideal <= 1.0 && ideal - counted <= 1.0,
              $sformatf("window %0d (trial %0d) counts %0d, the model's %.4f GHz gives %.2f",
                        number, trial, counted, freq_hz / 1.0e9, ideal));
      end

      if (counted == 0) begin
        check(outputs_are(kept, 0, 1, 0),
              $sformatf("window %0d counts no edge, so error with the kept code %0d, got %s",
                        number, kept, outputs_text()));
        held = 1'b1;
        for (int cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
          step(go_on);
          if (!go_on) return;
          held &= outputs_are(kept, 0, 1, 0);
        end
        check(held, $sformatf("error and code %0d held, got %s", kept, outputs_text()));
        final_code = code;
        return;
      end

      too_fast = counted * 64 > target * width;
      kept_next = too_fast ? kept | (1 << bit_index) : kept;
      expected = bit_index > 0 ? kept_next | (1 << (bit_index - 1)) : kept_next;
      if (too_fast) relation = "is above";
      else relation = "is not above";
      if (bit_index > 0) outcome = $sformatf("next trial %0d", expected);
      else outcome = $sformatf("final code %0d with done", expected);
      check(outputs_are(expected, bit_index == 0, 0, counted),
            $sformatf("window %0d: %0d x 64 %s %0d x %0d, so %s, got %s", number, counted,
                      relation, target, width, outcome, outputs_text()));

      kept = code & (5'b11111 << bit_index);
      trial = code;
      if (number == alive) set_oscillator(corner, 1'b0);
    end

    // held after done
    final_code = code;
    held = 1'b1;
    for (int cycle = 1; cycle <= HOLD_CYCLES; cycle++) begin
      step(go_on);
      if (!go_on) return;
      held &= outputs_are(final_code, 1, 0, counted);
    end
    check(held, $sformatf("code %0d and done held after the search, got %s", final_code,
                          outputs_text()));
  endtask

  // idle the logic and leave every divided clock low
  // Each search then starts from the same divider phase, which makes its counts repeat exactly
  // from run to run. The model restarts its half-period timer only after the pending one
  // expires, so we wait 20 ns before anything raises an oscillator's enable again.
  task automatic go_idle(input int width, input int target);
    @(negedge ref_clk);
    enable = 1'b0;
    for (int corner = 0; corner < CORNERS; corner++) set_oscillator(corner, 1'b0);
    repeat (4) @(negedge ref_clk);
    window = width[6:0];
    ratio = target[11:0];

    for (int corner = 0; corner < CORNERS; corner++) begin
      if (divided(corner) !== 1'b0) begin
        set_oscillator(corner, 1'b1);
        for (int wait_ps = 0; wait_ps < 20000 && divided(corner) !== 1'b0; wait_ps += 100) #100;
        set_oscillator(corner, 1'b0);
        if (divided(corner) !== 1'b0)
          $fatal(1, "abelia_cal_tb: the %s divider does not park low", corner_name(corner));
      end
    end
    #20000;
  endtask

  // a whole search from idle
  task automatic run_search(input int corner, input int width, input int target, input int alive,
                            output int final_code, output int first_count);
    go_idle(width, target);
    corner_in_use = corner;
    @(negedge ref_clk);
    enable = 1'b1;
    if (alive > 0) set_oscillator(corner, 1'b1);
    check_search(corner, width, target, alive, -1, -1, final_code, first_count);
  endtask

  // expected code from the frequency table, the bit kept when the ideal count x 64 > ratio x window
  function automatic int table_code(input int corner, input int width, input int target);
    int kept, trial;

    kept = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = kept | (1 << bit_index);
      if (table_hz[corner][trial] * width / DIVIDED_UNIT_HZ * 64.0 > target * width) kept = trial;
    end
    return kept;
  endfunction

  // The count of a trial may be any whole number within one edge of its ideal count, so its
  // decision is certain only when all of them fall on one side of ratio x window / 64. The
  // table's code is certain when every trial on its path is.
  function automatic bit table_certain(input int corner, input int width, input int target);
    int  kept, trial;
    real ideal, threshold;

    kept = 0;
    threshold = target * width / 64.0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = kept | (1 << bit_index);
      ideal = table_hz[corner][trial] * width / DIVIDED_UNIT_HZ;
      if ($ceil(ideal - 1.0) <= threshold && $floor(ideal + 1.0) > threshold) return 1'b0;
      if (ideal > threshold) kept = trial;
    end
    return 1'b1;
  endfunction

  // cases
  task automatic case_target(input string name, input int corner, input int width,
                             input int target);
    int  final_code, first_count, expected;
    bit  certain;

    start_case(name);
    run_search(corner, width, target, 5, final_code, first_count);
    expected = table_code(corner, width, target);
    certain = table_certain(corner, width, target);
    if (certain) check(final_code == expected, $sformatf("the table gives code %0d, got %0d",
                                                         expected, final_code));
    if (certain) end_case($sformatf("ratio %0d, window %0d: code %0d, table %0d", target, width,
                                    final_code, expected));
    else end_case($sformatf("ratio %0d, window %0d: code %0d, table %0d with a trial in doubt",
                            target, width, final_code, expected));
  endtask

  task automatic case_table(input int corner);
    int    final_code, first_count, expected, target, near;
    real   middle;
    bit    certain;
    string name, codes;

    name = {corner_name(corner), "_table"};
    start_case(name);
    near = 0;
    codes = "";
    for (int between = 0; between < 31; between++) begin
      // the whole ratio nearest the middle of the two codes, or failing that the nearest one that
      // leaves no trial in doubt
      middle = ratio_of((table_hz[corner][between] + table_hz[corner][between + 1]) / 2.0);
      target = $rtoi(middle + 0.5);
      for (int candidate = $rtoi($floor(ratio_of(table_hz[corner][between])));
           candidate > ratio_of(table_hz[corner][between + 1]); candidate--)
        if (table_certain(corner, 64, candidate) &&
            (!table_certain(corner, 64, target) ||
             (candidate - middle) ** 2 < (target - middle) ** 2))
          target = candidate;
      case_name = $sformatf("%s ratio %0d", name, target);
      run_search(corner, 64, target, 5, final_code, first_count);
      expected = table_code(corner, 64, target);
      certain = table_certain(corner, 64, target);
      if (certain) check(final_code == expected, $sformatf("the table gives code %0d, got %0d",
                                                           expected, final_code));
      else near++;
      codes = {codes, $sformatf(" %0d", final_code)};
    end
    case_name = name;
    end_case($sformatf("targets between neighbouring codes give%s (%0d with a trial in doubt)",
                       codes, near));
  endtask

  task automatic case_out_of_band(input int corner, input bit above);
    int final_code, first_count, target, expected;

    if (above) start_case({corner_name(corner), "_above_band"});
    else start_case({corner_name(corner), "_below_band"});
    if (above) target = $rtoi($ceil(ratio_of(table_hz[corner][0]) * 1.03));
    else target = $rtoi($floor(ratio_of(table_hz[corner][31]) * 0.97));
    expected = above ? 0 : 31;
    run_search(corner, 64, target, 5, final_code, first_count);
    check(final_code == expected && done === 1'b1 && error === 1'b0,
          $sformatf("a target outside the band ends at code %0d with done, got %s", expected,
                    outputs_text()));
    end_case($sformatf("ratio %0d: code %0d", target, final_code));
  endtask

  task automatic case_ratio_limit(input string name, input int width, input int target);
    int final_code, first_count, expected;

    start_case(name);
    expected = target == 0 ? 31 : 0;
    run_search(TT, width, target, 5, final_code, first_count);
    check(final_code == expected && done === 1'b1 && error === 1'b0,
          $sformatf("ratio %0d ends at code %0d with done, got %s", target, expected,
                    outputs_text()));
    end_case($sformatf("window %0d: code %0d", width, final_code));
  endtask

  // The first search finds the count of the first trial, and the second places the target
  // exactly on it, so count x 64 == ratio x window there and bit 4 must be dropped.
  task automatic case_on_count(input string name, input int width);
    int final_code, first_count, placed, again;

    start_case(name);
    run_search(TT, width, 305, 5, final_code, first_count);
    placed = first_count * 64 / width;
    check(placed * width == first_count * 64 && placed <= 4095,
          $sformatf("count %0d cannot be placed as a ratio at window %0d", first_count, width));
    run_search(TT, width, placed, 5, final_code, again);
    check(again == first_count,
          $sformatf("the first trial counts %0d again (got %0d), so ratio %0d sits on it",
                    first_count, again, placed));
    check(final_code >= 0 && final_code < 16,
          $sformatf("a trial exactly on its target is not too fast, so bit 4 is dropped, %s %0d",
                    "got code", final_code));
    end_case($sformatf("ratio %0d on count %0d: code %0d", placed, first_count, final_code));
  endtask

  task automatic case_window_zero();
    bit held;
    int previous;

    start_case("window_0");
    go_idle(0, 305);
    corner_in_use = TT;
    previous = count;
    @(negedge ref_clk);
    enable = 1'b1;
    set_oscillator(TT, 1'b1);

    held = 1'b1;
    for (int edge_number = 1; edge_number <= 400; edge_number++) begin
      @(negedge ref_clk);
      held &= outputs_are(0, 0, edge_number >= 3, previous);
    end
    check(held, $sformatf("error from the third edge on, code 0, no count, got %s",
                          outputs_text()));

    enable = 1'b0;
    set_oscillator(TT, 1'b0);
    repeat (2) @(negedge ref_clk);
    check(outputs_are(0, 0, 1, previous),
          $sformatf("error held for two edges after enable falls, got %s", outputs_text()));
    @(negedge ref_clk);
    check(outputs_are(0, 0, 0, previous), $sformatf("error cleared on the third edge, got %s",
                                                    outputs_text()));
    end_case("error, never started");
  endtask

  task automatic case_enable_drop();
    int  final_code, first_count, held_count;
    bit  held;

    start_case("enable_drop");
    go_idle(64, 305);
    corner_in_use = TT;
    @(negedge ref_clk);
    enable = 1'b1;
    set_oscillator(TT, 1'b1);
    // enable falls 30 cycles into the second window
    check_search(TT, 64, 305, 5, -1, 5 + 67 + 30, final_code, first_count);
    check(sample_index == 5 + 67 + 32, "the search runs on for two edges after enable falls");

    held_count = count;
    held = 1'b1;
    for (int cycle = 1; cycle <= 8; cycle++) begin
      @(negedge ref_clk);
      held &= outputs_are(0, 0, 0, held_count);
    end
    check(held, $sformatf("%s and holds count %0d, got %s",
                          "enable low clears code, done and error on the third edge", held_count,
                          outputs_text()));

    enable = 1'b1;
    set_oscillator(TT, 1'b1);
    check_search(TT, 64, 305, 5, -1, -1, final_code, first_count);
    end_case($sformatf("restarted: code %0d", final_code));
  endtask

  task automatic case_reset();
    int  final_code, first_count;
    bit  held;

    start_case("reset_mid_search");
    go_idle(64, 305);
    corner_in_use = TT;
    @(negedge ref_clk);
    enable = 1'b1;
    set_oscillator(TT, 1'b1);
    // rst_n falls 20 cycles into the third window, away from either clock edge
    check_search(TT, 64, 305, 5, 5 + 2 * 67 + 20, -1, final_code, first_count);
    #7000 rst_n = 1'b0;
    #1000 check(outputs_are(0, 0, 0, 0), $sformatf("rst_n clears every output at once, got %s",
                                                   outputs_text()));
    held = 1'b1;
    repeat (3) begin
      @(negedge ref_clk);
      held &= outputs_are(0, 0, 0, 0);
    end
    check(held, $sformatf("outputs stay cleared while rst_n is low, got %s", outputs_text()));

    rst_n = 1'b1;
    check_search(TT, 64, 305, 5, -1, -1, final_code, first_count);
    end_case($sformatf("restarted: code %0d", final_code));
  endtask

  task automatic case_stopped(input string name, input int alive);
    int final_code, first_count;

    start_case(name);
    run_search(TT, 64, 305, alive, final_code, first_count);
    check(done === 1'b0 && error === 1'b1, $sformatf("error without done, got %s", outputs_text()));
    end_case($sformatf("oscillator for %0d windows: code %0d, error %0d", alive, final_code,
                       error));
  endtask

  // run
  initial begin : run
    probe_code = '0;
    #1;
    for (int number = 0; number < 32; number++) begin
      probe_code = number[4:0];
      #1;
      table_hz[TT][number] = probe_freq_tt;
      table_hz[SS_COLD][number] = probe_freq_ss_cold;
      table_hz[FF_HOT][number] = probe_freq_ff_hot;
    end
    // The model finds each frequency by bisection between 1 and 4 GHz, and a parameter that it
    // never read stays 0 and pins the result to one end, so such a table stops the run.
    for (int corner = 0; corner < CORNERS; corner++) begin
      for (int number = 0; number < 32; number++)
        if (!(table_hz[corner][number] > 1.001e9 && table_hz[corner][number] < 3.999e9))
          $fatal(1, "abelia_cal_tb: the %s model gives %.4f GHz at code %0d, the end of its range",
                 corner_name(corner), table_hz[corner][number] / 1.0e9, number);
      $display("%-7s model from %.4f GHz at code 0 to %.4f GHz at code 31", corner_name(corner),
               table_hz[corner][0] / 1.0e9, table_hz[corner][31] / 1.0e9);
    end

    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;

    for (int corner = 0; corner < CORNERS; corner++) begin
      case_target({corner_name(corner), "_w64_r305"}, corner, 64, 305);
      case_target({corner_name(corner), "_w2_r305"}, corner, 2, 305);
      case_out_of_band(corner, 1'b1);
      case_out_of_band(corner, 1'b0);
      case_table(corner);
    end
    case_target("tt_w1_r305", TT, 1, 305);
    case_target("tt_w127_r305", TT, 127, 305);
    case_ratio_limit("ratio_0", 64, 0);
    case_ratio_limit("ratio_4095", 64, 4095);
    case_ratio_limit("ratio_0_w1", 1, 0);
    case_ratio_limit("ratio_4095_w127", 127, 4095);
    case_window_zero();
    case_enable_drop();
    case_reset();
    case_stopped("dead_oscillator", 0);
    case_stopped("oscillator_stops", 2);
    case_on_count("on_count_w64", 64);
    case_on_count("on_count_w2", 2);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
