`timescale 1ns / 1ps

// the model's integrator as a damped one-pole loop, (ch + cs) v[n+1] = ch v[n] + cs u[n], at 1 MHz
module one_pole_tb;

  import aalf_model_pkg::*;

  localparam real CH = 1.0;
  localparam real CS = 0.02;
  localparam real CLOCK_HZ = 1.0e6;
  localparam real DRIVE_POLE_HZ = 500.0e3;
  localparam real AMPLITUDE = 0.2;
  localparam real DELAY = 0.5;
  localparam int SAMPLES = 400;

  real tau, held, previous;

  initial begin
    tau = CLOCK_HZ / (2.0 * PI * DRIVE_POLE_HZ);
    held = 0.0;
    previous = 0.0;
    for (int n = 0; n < SAMPLES; n++) begin
      held = integrator_update(held, CS * previous, CH, CS, CH + CS, 1.0e15, 0.0);
      $display("sample %.15e", held);
      previous = AMPLITUDE * (1.0 - $exp(-(n + DELAY) / tau));
    end
    $finish;
  end

endmodule
