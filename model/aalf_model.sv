`timescale 1ns / 1ps

// a bench that compiles its own parameter file ahead of this one keeps the committed defaults out
`ifndef AALF_PREFILTER_HZ
`include "aalf_model_parameters.svh"
`endif

package aalf_model_pkg;

  // unit counts
  localparam real CIN = 1.0;
  localparam real CFB = 1.0;
  localparam real C2 = 1.0;
  localparam real CQ = 1.0;
  localparam real CA = 115.0;
  localparam real CB = 58.0;

  localparam real PI = 3.14159265358979323846;

  // the prefilter's loss is given at the 128 kHz bench clock in range A
  localparam real LOSS_CLOCK_PERIOD_S = 7.8125e-6;

  function automatic real gain_from_db(real gain_db);
    return $pow(10.0, gain_db / 20.0);
  endfunction

  function automatic real prefilter_tau(real pole_hz);
    return 1.0 / (2.0 * PI * pole_hz);
  endfunction

  // share of the prefilter's charge that the emptied sampling capacitor takes at each kept p1
  // steady state under a constant input: loss = a k / (1 - (1 - k) a^2), a the decay over half a clock
  function automatic real sampling_share(real loss, real tau_s);
    real a;
    a = $exp(-0.5 * LOSS_CLOCK_PERIOD_S / tau_s);
    return loss * (1.0 - a * a) / (a * (1.0 - loss * a));
  endfunction

  function automatic real settling_error(real transfer_s, real settle_s);
    return $exp(-transfer_s * $ln(1.0e4) / settle_s);
  endfunction

  // one transfer phase of a switched-capacitor integrator, summing node at -v/gain
  // c_damp is switched across the amplifier in the transfer phase and emptied in the other
  function automatic real integrator_update(real held, real charge, real c_integrate, real c_damp, real c_node,
                                            real gain, real error);
    real settled;
    settled = (c_integrate * (1.0 + 1.0 / gain) * held + charge) / (c_integrate + c_damp + c_node / gain);
    return settled + (held - settled) * error;
  endfunction

endpackage

module aalf_model #(
  parameter bit RANGE = 1'b0,
  parameter real PREFILTER_HZ = (`AALF_PREFILTER_HZ),
  parameter real PREFILTER_LOSS = (`AALF_PREFILTER_LOSS),
  parameter real OTA1_GAIN_DB = (`AALF_OTA1_GAIN_DB),
  parameter real OTA2_GAIN_DB = (`AALF_OTA2_GAIN_DB),
  parameter real OTA1_SETTLE_US = (`AALF_OTA1_SETTLE_US),
  parameter real OTA2_SETTLE_US = (`AALF_OTA2_SETTLE_US),
  parameter real OUTPUT_CM_V = (`AALF_OUTPUT_CM_V)
) (
  input logic clk,
  input real vinp,
  input real vinn,
  output real voutp,
  output real voutn
);

  import aalf_model_pkg::*;

  localparam int KEEP_EVERY = RANGE ? 4 : 1;

  real tau_s = prefilter_tau(PREFILTER_HZ);
  real share = sampling_share(PREFILTER_LOSS, tau_s);
  real ota1_gain = gain_from_db(OTA1_GAIN_DB);
  real ota2_gain = gain_from_db(OTA2_GAIN_DB);

  // prefilter
  real u, vf, event_s;

  // phase 1 samples
  real vs, w;

  // integrators
  real v1, v2;

  // clock
  logic clk_seen = 1'b0;
  logic p1 = 1'b0;
  int pulses;
  real rise_s, previous_rise_s;

  real now_ns, now_s, high_s, clock_period_s, transfer_s;

  initial begin
    if (!(PREFILTER_HZ > 0.0))
      $fatal(1, "aalf_model: PREFILTER_HZ = %g must be positive", PREFILTER_HZ);
    if (!(PREFILTER_LOSS >= 0.0 && PREFILTER_LOSS < 1.0))
      $fatal(1, "aalf_model: PREFILTER_LOSS = %g must lie from 0 up to 1", PREFILTER_LOSS);
    if (!(OTA1_SETTLE_US > 0.0 && OTA2_SETTLE_US > 0.0))
      $fatal(1, "aalf_model: settling times %g and %g us must be positive", OTA1_SETTLE_US, OTA2_SETTLE_US);
  end

  // $realtime is read alone, because Verilator truncates it to whole time units inside an expression
  always @(vinp or vinn or clk) begin
    now_ns = $realtime;
    now_s = 1.0e-9 * now_ns;
    vf = u + (vf - u) * $exp(-(now_s - event_s) / tau_s);
    event_s = now_s;
    u = vinp - vinn;

    // start of p1, the sampling capacitor joins the prefilter
    if (clk === 1'b1 && clk_seen !== 1'b1) begin
      previous_rise_s = rise_s;
      rise_s = now_s;
      if (pulses % KEEP_EVERY == 0) begin
        vf = (1.0 - share) * vf;
        p1 = 1'b1;
      end
      pulses = pulses + 1;
    end

    // end of p1, transfer phase p2 follows
    if (clk === 1'b0 && clk_seen === 1'b1 && p1) begin
      p1 = 1'b0;
      vs = vf;
      w = v2;
      high_s = now_s - rise_s;
      clock_period_s = pulses > 1 ? rise_s - previous_rise_s : 2.0 * high_s;
      transfer_s = KEEP_EVERY * clock_period_s - high_s;

      v1 = integrator_update(v1, CIN * vs - CFB * w, CA, 0.0, CA + CIN + CFB, ota1_gain,
                             settling_error(transfer_s, OTA1_SETTLE_US * 1.0e-6));
      v2 = integrator_update(v2, C2 * v1, CB, CQ, CB + C2 + CQ, ota2_gain,
                             settling_error(transfer_s, OTA2_SETTLE_US * 1.0e-6));
    end

    clk_seen = clk;
  end

  assign voutp = OUTPUT_CM_V + 0.5 * v2;
  assign voutn = OUTPUT_CM_V - 0.5 * v2;

endmodule
