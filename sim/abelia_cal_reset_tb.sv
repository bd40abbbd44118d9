// Reset test of abelia_cal: no output bit may be unknown while rst_n is low, whatever the inputs
`timescale 1ps/1fs

module abelia_cal_reset_tb;

  localparam int HALF_PERIOD_PS = 15625;

  logic        ref_clk, rst_n, enable, div_clk;
  logic [6:0]  window;
  logic [11:0] ratio;
  logic [4:0]  code;
  logic        done, error;
  logic [9:0]  count;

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

  int checks = 0;
  int unknown_outputs = 0;

  // unknown bits, each output read alone
  function automatic int unknown_bits();
    int bits;

    bits = 0;
    for (int index = 0; index < 5; index++) if ($isunknown(code[index])) bits++;
    for (int index = 0; index < 10; index++) if ($isunknown(count[index])) bits++;
    if ($isunknown(done)) bits++;
    if ($isunknown(error)) bits++;
    return bits;
  endfunction

  task automatic check_known(input string when);
    int bits;

    bits = unknown_bits();
    checks++;
    if (bits != 0) begin
      unknown_outputs += bits;
      $display("UNKNOWN %s: code %b, done %b, error %b, count %b", when, code, done, error, count);
    end
  endtask

  task automatic drive_inputs(input logic value);
    enable = value;
    window = {7{value}};
    ratio  = {12{value}};
  endtask

  // both clocks through `cycles` periods between two levels, outputs checked after each edge
  task automatic clock_in_reset(input string name, input int cycles, input logic low,
                                input logic high);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      ref_clk = high;
      div_clk = high;
      #HALF_PERIOD_PS check_known($sformatf("%s, rising edge %0d", name, cycle + 1));
      ref_clk = low;
      div_clk = low;
      #HALF_PERIOD_PS check_known($sformatf("%s, falling edge %0d", name, cycle + 1));
    end
  endtask

  // a search under way, so the outputs hold something other than their reset values
  task automatic run_search(input int cycles);
    rst_n = 1'b1;
    enable = 1'b1;
    window = 7'd2;
    ratio = 12'd305;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      ref_clk = 1'b0;
      repeat (4) begin
        div_clk = 1'b0;
        #(HALF_PERIOD_PS / 4) div_clk = 1'b1;
        #(HALF_PERIOD_PS / 4);
      end
      ref_clk = 1'b1;
      repeat (4) begin
        div_clk = 1'b0;
        #(HALF_PERIOD_PS / 4) div_clk = 1'b1;
        #(HALF_PERIOD_PS / 4);
      end
    end
  endtask

  task automatic assert_reset_with(input string name, input logic value);
    drive_inputs(value);
    ref_clk = value;
    div_clk = value;
    #1000 rst_n = 1'b0;
    #1000 check_known({name, ", rst_n just asserted"});
    clock_in_reset({name, ", clocks 0 and 1"}, 3, 1'b0, 1'b1);
    clock_in_reset({name, ", clocks x and 1"}, 2, 1'bx, 1'b1);
    clock_in_reset({name, ", clocks 0 and z"}, 2, 1'b0, 1'bz);
  endtask

  logic values [4] = '{1'bx, 1'bz, 1'b0, 1'b1};

  initial begin : run

    // from power-up, every input unknown
    ref_clk = 1'bx;
    div_clk = 1'bx;
    rst_n = 1'bx;
    drive_inputs(1'bx);
    #1000 rst_n = 1'b0;
    #1000 check_known("power-up, every input x, rst_n from x to 0");
    clock_in_reset("power-up, every input x", 3, 1'b0, 1'b1);

    // rst_n from z, then from 1 in the middle of a search, with the inputs at each value
    rst_n = 1'bz;
    #1000 rst_n = 1'b0;
    #1000 check_known("every input x, rst_n from z to 0");

    foreach (values[index]) begin
      run_search(20);
      assert_reset_with($sformatf("mid-search, inputs %b", values[index]), values[index]);
    end

    // released with enable low, the outputs stay known
    drive_inputs(1'b0);
    window = 7'd64;
    ratio = 12'd305;
    rst_n = 1'b1;
    clock_in_reset("released, enable low", 8, 1'b0, 1'b1);

    $display("%0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
