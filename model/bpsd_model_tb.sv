//------------------------------------------------------------------------------
// bpsd_model_tb.sv  Stimulus and record around the modulator model
//------------------------------------------------------------------------------
// Plusargs (defaults in brackets): +clocks [65536] +amplitude in FS [0.5]
// +frequency in Hz [2.51e6] +noise rms in FS per sample [0] +seed [1]
// +linear [0] +impulse_x / +impulse_e clock of a unit impulse [-1]
// +eps_gq_1 +eps_s_1 +eps_res_1 +eps_gq_2 +eps_s_2 +eps_res_2 +eps_a_res1
// +eps_a_res2 +eps_dac1 +eps_dac2 [0] +j_1 +j_2 cell bias in FS [1e9]
// +out file of one line a clock: y_value and the four states [model.out]
`timescale 1ns / 1ps

module bpsd_model_tb;

  localparam real FS_CLOCK = 10.0e6;
  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic linear;
  real  x, e_inject;
  real  eps_gq_1, eps_s_1, eps_res_1, eps_gq_2, eps_s_2, eps_res_2;
  real  eps_a_res1, eps_a_res2, eps_dac1, eps_dac2, j_1, j_2;
  logic y;
  real  y_value;
  real  state [4];

  bpsd_model model (.*);

  int   clocks, impulse_x, impulse_e, seed, out;
  real  amplitude, frequency, noise;
  string out_name;

  // Gaussian samples for the input-referred noise, Box-Muller on a seeded LCG
  int unsigned lcg;
  function automatic real uniform();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return (real'(lcg) + 1.0) / 4294967297.0;
  endfunction
  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  function automatic real plusarg_real(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic int plusarg_int(string name, int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    clocks     = plusarg_int("clocks", 65536);
    amplitude  = plusarg_real("amplitude", 0.5);
    frequency  = plusarg_real("frequency", 2.51e6);
    noise      = plusarg_real("noise", 0.0);
    seed       = plusarg_int("seed", 1);
    linear     = plusarg_int("linear", 0) != 0;
    impulse_x  = plusarg_int("impulse_x", -1);
    impulse_e  = plusarg_int("impulse_e", -1);
    eps_gq_1   = plusarg_real("eps_gq_1", 0.0);
    eps_s_1    = plusarg_real("eps_s_1", 0.0);
    eps_res_1  = plusarg_real("eps_res_1", 0.0);
    eps_gq_2   = plusarg_real("eps_gq_2", 0.0);
    eps_s_2    = plusarg_real("eps_s_2", 0.0);
    eps_res_2  = plusarg_real("eps_res_2", 0.0);
    eps_a_res1 = plusarg_real("eps_a_res1", 0.0);
    eps_a_res2 = plusarg_real("eps_a_res2", 0.0);
    eps_dac1   = plusarg_real("eps_dac1", 0.0);
    eps_dac2   = plusarg_real("eps_dac2", 0.0);
    j_1        = plusarg_real("j_1", 1.0e9);
    j_2        = plusarg_real("j_2", 1.0e9);
    if (!$value$plusargs("out=%s", out_name)) out_name = "model.out";
    lcg = seed;

    out = $fopen(out_name, "w");
    if (out == 0) begin
      $display("bpsd_model_tb: cannot open %s", out_name);
      $fatal(1);
    end

    x = 0.0;
    e_inject = 0.0;
    #50 clk = 1'b1;
    #50 clk = 1'b0;
    rst = 1'b0;

    for (int n = 0; n < clocks; n++) begin
      if (impulse_x >= 0 || impulse_e >= 0) begin
        x        = (n == impulse_x) ? 1.0 : 0.0;
        e_inject = (n == impulse_e) ? 1.0 : 0.0;
      end else begin
        x = amplitude * $sin(2.0 * PI * frequency / FS_CLOCK * n) + noise * gaussian();
      end
      #50 clk = 1'b1;
      #50 clk = 1'b0;
      $fwrite(out, "%.9e %.9e %.9e %.9e %.9e\n", y_value,
              state[0], state[1], state[2], state[3]);
    end

    $fclose(out);
    $finish;
  end

endmodule
