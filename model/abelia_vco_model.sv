// Real-number model of abelia_vco for the search and the logic bench.
// For a code we find the frequency where the tank's differential susceptance is zero: the coil's
// lumped two-port at the corner's temperature, plus the rest of the tank at code 0 and the
// bank's per-bit steps. The swing is where the tank's total conductance is zero, and the core's
// third harmonic pulls the frequency down (the Groszkowski shift). div_out toggles every
// 8 periods while enable is high.
`timescale 1ps/1fs

module abelia_vco_model #(
  parameter string PARAMS = "model.params"
) (
  input  logic       enable,
  input  logic [4:0] code,
  output logic       div_out,
  output real        freq_hz,
  output real        amplitude_v,
  output real        freq_no_harmonic_hz,
  output real        freq_no_coil_loss_hz
);

  localparam real PI = 3.14159265358979;
  localparam real TNOM = 27.0;

  // fitted parameters, differential, SI units
  real temp_c;
  real ls, rs_nom, rs_tc1, cs, cox, csi, rsi;
  real c0, c1, c2, g0, g1, g2;
  real dc[5];
  real dg[5];
  real a_ref;
  real kr0, kr1, kr2, ki0, ki1, ki2;
  real c3_0, c3_1, c3_2, g3_0, g3_1, g3_2;
  logic params_read = 1'b0;

  // a number's characters only, so 8.0e-13junk is refused
  function automatic bit numeric(input string text);
    byte character;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (!(character >= "0" && character <= "9") && character != "." && character != "e"
          && character != "E" && character != "+" && character != "-")
        return 1'b0;
    end
    return text.len() > 0;
  endfunction

  // parameter file: "name value" a line, # starts a comment line
  initial begin : read_params
    int              fd, n;
    string           line;
    logic [8*16-1:0] name;
    string           word, number, rest;
    real             value;
    int              index;
    bit   [36:0]     seen;

    seen = '0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "abelia_vco_model: cannot open %s", PARAMS);
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      // $sscanf in Verilator counts a conversion that meets the line's end as -1, so a third
      // word is looked for on its own
      rest = "";
      n = $sscanf(line, "%s %s", word, number);
      void'($sscanf(line, "%s %s %s", word, number, rest));
      if (n != 2 || rest != "" || !numeric(number) || $sscanf(number, "%f", value) != 1)
        $fatal(1, "abelia_vco_model: unreadable line in %s: %s", PARAMS, line);
      void'($sscanf(line, "%s", name));
      case (name)
        "temp_c":     begin temp_c = value; index = 0; end
        "ls":         begin ls = value; index = 1; end
        "rs":         begin rs_nom = value; index = 2; end
        "rs_tc1":     begin rs_tc1 = value; index = 3; end
        "cs":         begin cs = value; index = 4; end
        "cox":        begin cox = value; index = 5; end
        "csi":        begin csi = value; index = 6; end
        "rsi":        begin rsi = value; index = 7; end
        "c0":         begin c0 = value; index = 8; end
        "c1":         begin c1 = value; index = 9; end
        "c2":         begin c2 = value; index = 10; end
        "g0":         begin g0 = value; index = 11; end
        "g1":         begin g1 = value; index = 12; end
        "g2":         begin g2 = value; index = 13; end
        "dc0":        begin dc[0] = value; index = 14; end
        "dc1":        begin dc[1] = value; index = 15; end
        "dc2":        begin dc[2] = value; index = 16; end
        "dc3":        begin dc[3] = value; index = 17; end
        "dc4":        begin dc[4] = value; index = 18; end
        "dg0":        begin dg[0] = value; index = 19; end
        "dg1":        begin dg[1] = value; index = 20; end
        "dg2":        begin dg[2] = value; index = 21; end
        "dg3":        begin dg[3] = value; index = 22; end
        "dg4":        begin dg[4] = value; index = 23; end
        "a_ref":      begin a_ref = value; index = 24; end
        "kr0":        begin kr0 = value; index = 25; end
        "kr1":        begin kr1 = value; index = 26; end
        "kr2":        begin kr2 = value; index = 27; end
        "ki0":        begin ki0 = value; index = 28; end
        "ki1":        begin ki1 = value; index = 29; end
        "ki2":        begin ki2 = value; index = 30; end
        "c3_0":       begin c3_0 = value; index = 31; end
        "c3_1":       begin c3_1 = value; index = 32; end
        "c3_2":       begin c3_2 = value; index = 33; end
        "g3_0":       begin g3_0 = value; index = 34; end
        "g3_1":       begin g3_1 = value; index = 35; end
        "g3_2":       begin g3_2 = value; index = 36; end
        default: $fatal(1, "abelia_vco_model: unknown parameter %0s in %s", name, PARAMS);
      endcase
      if (seen[index]) $fatal(1, "abelia_vco_model: %0s given twice in %s", name, PARAMS);
      seen[index] = 1'b1;
    end
    $fclose(fd);
    if (!(&seen)) $fatal(1, "abelia_vco_model: %s holds %0d of 37 parameters", PARAMS, $countones(seen));
    params_read = 1'b1;
  end

  // coil, driven differentially: series branch plus half of one end's shunt
  function automatic real coil_rs();
    return rs_nom * (1.0 + rs_tc1 * (temp_c - TNOM));
  endfunction

  // Cox in series with Csi parallel Rsi, as an impedance
  function automatic real shunt_zr(input real omega);
    return (1.0 / rsi) / ((1.0 / rsi) ** 2 + (omega * csi) ** 2);
  endfunction

  function automatic real shunt_zi(input real omega);
    return -(omega * csi) / ((1.0 / rsi) ** 2 + (omega * csi) ** 2) - 1.0 / (omega * cox);
  endfunction

  function automatic real coil_conductance(input real omega);
    real rs = coil_rs();
    real zr = shunt_zr(omega);
    real zi = shunt_zi(omega);
    return rs / (rs * rs + (omega * ls) ** 2) + 0.5 * zr / (zr * zr + zi * zi);
  endfunction

  function automatic real coil_susceptance(input real omega, input real rs);
    real zr = shunt_zr(omega);
    real zi = shunt_zi(omega);
    return -omega * ls / (rs * rs + (omega * ls) ** 2) + omega * cs - 0.5 * zi / (zr * zr + zi * zi);
  endfunction

  function automatic real bank_capacitance(input logic [4:0] c);
    real total = 0.0;
    for (int k = 0; k < 5; k++) if (c[k]) total += dc[k];
    return total;
  endfunction

  function automatic real bank_conductance(input logic [4:0] c);
    real total = 0.0;
    for (int k = 0; k < 5; k++) if (c[k]) total += dg[k];
    return total;
  endfunction

  // coil-less tank against swing, quadratic about the reference swing
  function automatic real tank_capacitance(input real a, input logic [4:0] c);
    return c0 + c1 * (a - a_ref) + c2 * (a - a_ref) ** 2 + bank_capacitance(c);
  endfunction

  function automatic real tank_conductance(input real a, input logic [4:0] c);
    return g0 + g1 * (a - a_ref) + g2 * (a - a_ref) ** 2 + bank_conductance(c);
  endfunction

  function automatic real quadratic(input real a, input real k0, input real k1, input real k2);
    return k0 + k1 * (a - a_ref) + k2 * (a - a_ref) ** 2;
  endfunction

  // whole tank at the third harmonic: the coil, the clipping core's own admittance and the bank
  function automatic real third_conductance(input real omega, input real a);
    return coil_conductance(3.0 * omega) + quadratic(a, g3_0, g3_1, g3_2);
  endfunction

  function automatic real third_susceptance(input real omega, input real a, input logic [4:0] c);
    return coil_susceptance(3.0 * omega, coil_rs())
           + 3.0 * omega * (quadratic(a, c3_0, c3_1, c3_2) + bank_capacitance(c));
  endfunction

  // Groszkowski: the core's third-harmonic current sets V3 = -I3 / Y3 across the tank, and V3
  // mixing back into the core adds K / Y3 to the fundamental's admittance
  function automatic real harmonic_admittance(input real omega, input real a, input logic [4:0] c,
                                              input bit imaginary);
    real kr, ki, yr, yi, magnitude;
    kr = quadratic(a, kr0, kr1, kr2);
    ki = quadratic(a, ki0, ki1, ki2);
    yr = third_conductance(omega, a);
    yi = third_susceptance(omega, a, c);
    magnitude = yr * yr + yi * yi;
    return imaginary ? (ki * yr - kr * yi) / magnitude : (kr * yr + ki * yi) / magnitude;
  endfunction

  function automatic real harmonic_capacitance(input real omega, input real a, input logic [4:0] c);
    return harmonic_admittance(omega, a, c, 1'b1) / omega;
  endfunction

  function automatic real harmonic_conductance(input real omega, input real a, input logic [4:0] c);
    return harmonic_admittance(omega, a, c, 1'b0);
  endfunction

  // zero of the total susceptance at swing a, by bisection on a band that holds exactly one
  function automatic real resonance(input real a, input logic [4:0] c, input real rs, input real harmonic);
    real lo = 1.0e9;
    real hi = 4.0e9;
    real mid, omega;
    for (int i = 0; i < 60; i++) begin
      mid = 0.5 * (lo + hi);
      omega = 2.0 * PI * mid;
      if (coil_susceptance(omega, rs)
          + omega * (tank_capacitance(a, c) + harmonic * harmonic_capacitance(omega, a, c)) > 0.0)
        hi = mid;
      else
        lo = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // swing where the tank's total conductance is zero at frequency f
  function automatic real swing(input real f, input logic [4:0] c);
    real lo = 0.2;
    real hi = 2.4;
    real mid, omega;
    omega = 2.0 * PI * f;
    for (int i = 0; i < 50; i++) begin
      mid = 0.5 * (lo + hi);
      if (coil_conductance(omega) + tank_conductance(mid, c) + harmonic_conductance(omega, mid, c) > 0.0)
        hi = mid;
      else
        lo = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // frequency and swing at a code
  // The capacitance moves with the swing and the swing with the coil's loss at the frequency,
  // so we iterate from the reference swing.
  always @(code or params_read) begin
    if (params_read) begin
      amplitude_v = a_ref;
      for (int i = 0; i < 8; i++) begin
        freq_hz = resonance(amplitude_v, code, coil_rs(), 1.0);
        amplitude_v = swing(freq_hz, code);
      end
      freq_hz = resonance(amplitude_v, code, coil_rs(), 1.0);

      // the same swing with one term taken out, to trace a miss
      freq_no_harmonic_hz = resonance(amplitude_v, code, coil_rs(), 0.0);
      freq_no_coil_loss_hz = resonance(amplitude_v, code, 0.0, 1.0);
    end
  end

  // divided output: one toggle every 8 periods
  initial div_out = 1'b0;

  always begin
    if (!enable) begin
      @(posedge enable);
    end else begin
      #(8.0e12 / freq_hz);
      if (enable) div_out = ~div_out;
    end
  end

endmodule
