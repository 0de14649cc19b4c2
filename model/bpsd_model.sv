//------------------------------------------------------------------------------
// bpsd_model.sv  Real-number model of the SI bandpass modulator
//------------------------------------------------------------------------------
// Units: every current is in FS (50 uA differential peak). One call of the
// clock edge advances one whole sampling period, ph1 then ph2.

`timescale 1ns / 1ps

package bpsd_model_pkg;

  // Second-generation memory cell (Table 1 of the reference paper): inverting,
  // eps_gq on the transfer, eps_s as a memory of the previous stored value,
  // clipped at the cell's bias.
  function automatic real memory_cell(input real sample, input real stored,
                                      input real eps_gq, input real eps_s,
                                      input real limit);
    real value;
    value = -(1.0 - eps_s) * sample / (1.0 + eps_gq) + eps_s * stored;
    if (value > limit)  value = limit;
    if (value < -limit) value = -limit;
    return value;
  endfunction

endpackage

module bpsd_model
  import bpsd_model_pkg::*;
(
  input  logic clk,
  input  logic rst,
  input  real  x,            // input current
  input  logic linear,       // quantizer replaced by a gain of 2 plus e_inject
  input  real  e_inject,
  // block errors
  input  real  eps_gq_1,     // resonator 1 cells
  input  real  eps_s_1,
  input  real  eps_res_1,
  input  real  eps_gq_2,     // resonator 2 cells
  input  real  eps_s_2,
  input  real  eps_res_2,
  input  real  eps_a_res1,   // input scaling 1/2
  input  real  eps_a_res2,   // resonator 1 to 2 tap
  input  real  eps_dac1,
  input  real  eps_dac2,
  input  real  j_1,          // cell bias of each resonator, in FS
  input  real  j_2,
  output logic y,
  output real  y_value,      // +-1, or 2v + e when linear
  output real  state [4]     // cell A of res1 I1, res1 I2, res2 I1, res2 I2
);

  // cell A and cell B of each integrator
  real r1_i1_a, r1_i1_b, r1_i2_a, r1_i2_b;
  real r2_i1_a, r2_i1_b, r2_i2_a, r2_i2_b;
  real y_last, y_before;

  real tap_r1, tap_r2, input_r1, input_r2, quantized;

  always_comb begin
    state[0] = r1_i1_a;
    state[1] = r1_i2_a;
    state[2] = r2_i1_a;
    state[3] = r2_i2_a;
  end

  always @(posedge clk) begin
    if (rst) begin
      r1_i1_a = 0.0;  r1_i1_b = 0.0;  r1_i2_a = 0.0;  r1_i2_b = 0.0;
      r2_i1_a = 0.0;  r2_i1_b = 0.0;  r2_i2_a = 0.0;  r2_i2_b = 0.0;
      y_last  = 0.0;  y_before = 0.0;
      y       = 1'b0; y_value  = 0.0;
    end else begin
      // ph1: I2 taps valid, comparator strobes at the end of ph1
      tap_r1 = r1_i2_a;
      tap_r2 = r2_i2_a;
      if (linear)
        quantized = 2.0 * tap_r2 + e_inject;
      else
        quantized = (tap_r2 >= 0.0) ? 1.0 : -1.0;

      // ph1: both I1 sample their inputs plus the crossed x2 feedback of I2
      input_r1 = 0.5 * (1.0 - eps_a_res1) * x - 0.5 * (1.0 - eps_dac1) * y_before;
      input_r2 = (1.0 - eps_a_res2) * tap_r1 + (1.0 - eps_dac2) * y_last;
      r1_i1_a = memory_cell(input_r1 - 2.0 * (1.0 - eps_res_1) * tap_r1 + r1_i1_b,
                            r1_i1_a, eps_gq_1, eps_s_1, j_1);
      r2_i1_a = memory_cell(input_r2 - 2.0 * (1.0 - eps_res_2) * tap_r2 + r2_i1_b,
                            r2_i1_a, eps_gq_2, eps_s_2, j_2);
      r1_i2_b = memory_cell(r1_i2_a, r1_i2_b, eps_gq_1, eps_s_1, j_1);
      r2_i2_b = memory_cell(r2_i2_a, r2_i2_b, eps_gq_2, eps_s_2, j_2);

      // ph2: I1 taps valid, both I2 sample, I1 copies into its cell B
      r1_i2_a = memory_cell(r1_i1_a + r1_i2_b, r1_i2_a, eps_gq_1, eps_s_1, j_1);
      r2_i2_a = memory_cell(r2_i1_a + r2_i2_b, r2_i2_a, eps_gq_2, eps_s_2, j_2);
      r1_i1_b = memory_cell(r1_i1_a, r1_i1_b, eps_gq_1, eps_s_1, j_1);
      r2_i1_b = memory_cell(r2_i1_a, r2_i1_b, eps_gq_2, eps_s_2, j_2);

      // DAC2 takes y[n] at the next ph1, DAC1 a clock later
      y_before = y_last;
      y_last   = quantized;
      y        = (quantized >= 0.0);
      y_value  = quantized;
    end
  end

endmodule
