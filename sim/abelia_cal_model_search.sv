// One search from reset around the VCO model (+params=FILE +window=N +ratio=N)
`timescale 1ps/1fs

// The staged name is a macro because Icarus 13 passes on only a literal to the model's string
// parameter, not another parameter.
`ifndef STAGED
`define STAGED "abelia_cal_model_search.params"
`endif

module abelia_cal_model_search;

  // The reference's half period may be moved (+ref_half_ps=N) to sweep the target between steps
  // of the ratio pin.
  localparam int HALF_PERIOD_PS = 15625;

  // The model takes its file as a parameter, so we copy +params into the staged file from a
  // static initialiser, which runs before any initial block and so before the model reads it.
  // Runs that share a working folder share the staged copy, so give each concurrent run its own.
  function automatic bit stage_params();
    string source, line;
    int    from, to;

    if (!$value$plusargs("params=%s", source))
      $fatal(1, "abelia_cal_model_search: no +params=FILE");
    from = $fopen(source, "r");
    if (from == 0) $fatal(1, "abelia_cal_model_search: cannot open %s", source);
    to = $fopen(`STAGED, "w");
    if (to == 0) $fatal(1, "abelia_cal_model_search: cannot write %s", `STAGED);
    while ($fgets(line, from) != 0) $fwrite(to, "%s", line);
    $fclose(from);
    $fclose(to);
    return 1'b1;
  endfunction

  bit staged = stage_params();

  // pins
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [6:0]  window = '0;
  logic [11:0] ratio = '0;
  logic        div_clk;
  logic [4:0]  code;
  logic        done, error;
  logic [9:0]  count;
  real         freq_hz, amplitude_v;

  int half_period_ps = $test$plusargs("ref_half_ps=") ? number_plusarg("ref_half_ps", 99999) : HALF_PERIOD_PS;

  always #(half_period_ps) ref_clk = ~ref_clk;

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

  abelia_vco_model #(.PARAMS(`STAGED)) vco (
    .enable      (enable),
    .code        (code),
    .div_out     (div_clk),
    .freq_hz     (freq_hz),
    .amplitude_v (amplitude_v)
  );

  // plusargs
  function automatic int number_plusarg(input string name, input int largest);
    string text;
    int    value;

    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "abelia_cal_model_search: no +%s=N", name);
    if (text.len() == 0 || text.len() > 5)
      $fatal(1, "abelia_cal_model_search: +%s=%s is outside 0 to %0d", name, text, largest);
    for (int index = 0; index < text.len(); index++)
      if (text[index] < "0" || text[index] > "9")
        $fatal(1, "abelia_cal_model_search: +%s=%s is not a whole number", name, text);
    value = text.atoi();
    if (value > largest)
      $fatal(1, "abelia_cal_model_search: +%s=%0d is outside 0 to %0d", name, value, largest);
    return value;
  endfunction

  // search from reset
  // The trial of each window is read on its last cycle and its count just after the decision,
  // by the sequencer's own schedule (4 cycles after the synchroniser, then window + 3 a bit).
  initial begin : search
    int width, target, cycle, decision, number;

    width  = number_plusarg("window", 127);
    target = number_plusarg("ratio", 4095);
    window = width[6:0];
    ratio  = target[11:0];

    repeat (2) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    enable = 1'b1;

    cycle = -1;
    number = 0;
    decision = 5 + (width + 3);
    while (!done && !error) begin
      @(negedge ref_clk);
      cycle++;
      if (cycle == decision - 1) $write("window %0d: trial %0d, ", number + 1, code);
      if (cycle == decision) begin
        $display("count %0d", count);
        number++;
        decision += width + 3;
      end
      if (cycle > 10 + 5 * (127 + 3))
        $fatal(1, "abelia_cal_model_search: neither done nor error after %0d cycles", cycle);
    end

    // a parameter that the model never read pins its bisection to 1 or 4 GHz
    if (!(freq_hz > 1.001e9 && freq_hz < 3.999e9))
      $fatal(1, "abelia_cal_model_search: the model gives %.4f GHz, the end of its range",
             freq_hz / 1.0e9);

    $display("code = %0d", code);
    $display("done = %0d", done);
    $display("error = %0d", error);
    $display("count = %0d", count);
    $display("freq_ghz = %.6f", freq_hz / 1.0e9);
    $finish(0);
  end

endmodule
