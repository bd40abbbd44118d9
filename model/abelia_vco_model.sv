// Real-number model of abelia_vco for the search and the logic bench.
// For a code we find the frequency where the tank's differential susceptance is zero: the coil's
// lumped two-port at the corner's temperature, plus C0 and the bank's per-bit steps. The
// amplitude follows from the core's fundamental current over the tank's loss conductance, and the
// core's odd harmonics pull the frequency down by the Groszkowski term. div_out toggles every
// 8 periods while enable is high.
`timescale 1ps/1fs

module abelia_vco_model #(
  parameter string PARAMS = "model.params"
) (
  input  logic       enable,
  input  logic [4:0] code,
  output logic       div_out,
  output real        freq_hz,
  output real        amplitude_v
);

  localparam real PI = 3.14159265358979;
  localparam real TNOM = 27.0;

  // fitted parameters, differential, SI units
  real temp_c;
  real ls, rs_nom, rs_tc1, cs, cox, csi, rsi;
  real c0, g0;
  real dc[5];
  real dg[5];
  real core_i1, core_ih2, core_a_ref, core_dc_da;
  real route_c;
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
        "g0":         g0 = value;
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
        "core_i1":    core_i1 = value;
        "core_ih2":   core_ih2 = value;
        "core_a_ref": core_a_ref = value;
        "core_dc_da": core_dc_da = value;
        "route_c":    route_c = value;
        default: $fatal(1, "abelia_vco_model: unknown parameter %0s in %s", name, PARAMS);
      endcase
    end
    $fclose(fd);
    if (seen != 25) $fatal(1, "abelia_vco_model: %s holds %0d of 25 parameters", PARAMS, seen);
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

  function automatic real coil_susceptance(input real omega);
    real rs = coil_rs();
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

  // zero of the total susceptance, by bisection on a band that holds exactly one
  function automatic real resonance(input real capacitance);
    real lo = 1.0e9;
    real hi = 4.0e9;
    real mid;
    for (int i = 0; i < 60; i++) begin
      mid = 0.5 * (lo + hi);
      if (coil_susceptance(2.0 * PI * mid) + 2.0 * PI * mid * capacitance > 0.0) hi = mid;
      else lo = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // swing: the core's fundamental current over the tank's loss conductance
  function automatic real swing(input real f, input logic [4:0] c);
    return core_i1 / (coil_conductance(2.0 * PI * f) + g0 + bank_conductance(c));
  endfunction

  // frequency and swing at a code
  // The core's capacitance moves with the swing and the swing with the tank's loss, so we
  // iterate a few times from the reference swing.
  real f_tank, omega;

  always @(code or params_read) begin
    if (params_read) begin
      amplitude_v = core_a_ref;
      for (int i = 0; i < 6; i++) begin
        f_tank = resonance(c0 + route_c + bank_capacitance(code)
                           + core_dc_da * (amplitude_v - core_a_ref));
        amplitude_v = swing(f_tank, code);
      end

      // Groszkowski: df/f = -sum n^2/(n^2-1) In^2 (omega L)^2 / (2 A^2)
      omega = 2.0 * PI * f_tank;
      freq_hz = f_tank * (1.0 - core_ih2 * (omega * ls) ** 2 / (2.0 * amplitude_v ** 2));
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
