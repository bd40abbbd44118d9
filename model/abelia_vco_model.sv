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

  // parameter file: "name value" a line, # starts a comment line
  initial begin : read_params
    int              fd, n, seen;
    string           line;
    logic [8*16-1:0] name;
    real             value;

    seen = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "abelia_vco_model: cannot open %s", PARAMS);
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%s %f", name, value);
      if (n != 2) $fatal(1, "abelia_vco_model: unreadable line in %s: %s", PARAMS, line);
      seen++;
      case (name)
        "temp_c":     temp_c = value;
        "ls":         ls = value;
        "rs":         rs_nom = value;
        "rs_tc1":     rs_tc1 = value;
        "cs":         cs = value;
        "cox":        cox = value;
        "csi":        csi = value;
        "rsi":        rsi = value;
        "c0":         c0 = value;
        "c1":         c1 = value;
        "c2":         c2 = value;
        "g0":         g0 = value;
        "g1":         g1 = value;
        "g2":         g2 = value;
        "dc0":        dc[0] = value;
        "dc1":        dc[1] = value;
        "dc2":        dc[2] = value;
        "dc3":        dc[3] = value;
        "dc4":        dc[4] = value;
        "dg0":        dg[0] = value;
        "dg1":        dg[1] = value;
        "dg2":        dg[2] = value;
        "dg3":        dg[3] = value;
        "dg4":        dg[4] = value;
        "a_ref":      a_ref = value;
        "kr0":        kr0 = value;
        "kr1":        kr1 = value;
        "kr2":        kr2 = value;
        "ki0":        ki0 = value;
        "ki1":        ki1 = value;
        "ki2":        ki2 = value;
        "c3_0":       c3_0 = value;
        "c3_1":       c3_1 = value;
        "c3_2":       c3_2 = value;
        "g3_0":       g3_0 = value;
        "g3_1":       g3_1 = value;
        "g3_2":       g3_2 = value;
        default: $fatal(1, "abelia_vco_model: unknown parameter %0s in %s", name, PARAMS);
      endcase
    end
    $fclose(fd);
    if (seen != 37) $fatal(1, "abelia_vco_model: %s holds %0d of 37 parameters", PARAMS, seen);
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
