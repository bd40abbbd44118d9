// Model's frequency and swing at every code, for the fit's comparison with the transistors
`timescale 1ps/1fs

module abelia_vco_model_tb;

  logic       enable = 1'b0;
  logic [4:0] code = '0;
  logic       div_out;
  real        freq_hz, amplitude_v, freq_no_harmonic_hz, freq_no_coil_loss_hz;

  abelia_vco_model #(.PARAMS(`PARAMS)) vco (
    .enable, .code, .div_out, .freq_hz, .amplitude_v, .freq_no_harmonic_hz, .freq_no_coil_loss_hz
  );

  initial begin
    #1;
    for (int c = 0; c < 32; c++) begin
      code = c[4:0];
      #1;
      $display("f_code%0d_hz = %.9e", c, freq_hz);
      $display("amplitude_code%0d_v = %.6f", c, amplitude_v);
      $display("f_no_harmonic_code%0d_hz = %.9e", c, freq_no_harmonic_hz);
      $display("f_no_coil_loss_code%0d_hz = %.9e", c, freq_no_coil_loss_hz);
    end
    $finish;
  end

endmodule
