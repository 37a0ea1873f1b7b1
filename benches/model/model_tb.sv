// Matkap model response

`timescale 1ns / 1ps

module model_tb #(
  // Tone grid around each range's expected cutoff, as fractions of it
  parameter real F3_WIDE   = 50.0e3,
  parameter real F3_NARROW = 5.0e3,
  parameter int  TONES     = 9,
  parameter real SPAN      = 0.4,
  parameter real STEP_NS   = 5.0
);

  localparam real TWO_PI    = 6.283185307179586;
  localparam real AMPLITUDE = 0.1;
  localparam int  SETTLE    = 10;
  localparam int  MEASURE   = 4;

  real  inp = 1.0;
  real  inn = 1.0;
  real  outp;
  real  outn;
  real  vcm = 1.0;
  real  iref = 10.0e-6;
  real  vdd = 3.3;
  real  vddl = 1.2;
  real  vss = 0.0;
  logic en = 1'b0;
  logic range = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ready;

  matkap_model dut (.*);

  // Model parameters from the block simulations, as defparams
  `include "parameters.svh"

  // 10 MHz clock
  always #50 clk = !clk;

  // Wake in one range and report the time to ready
  task automatic wake(input logic narrow);
    real start;
    en    = 1'b0;
    range = narrow;
    #1000;
    start = $realtime;
    en    = 1'b1;
    wait (ready);
    $display("model_tb: range %0d wake_us %0.4f", narrow, ($realtime - start) * 1.0e-3);
  endtask

  // Settle a DC input and report the gain
  task automatic dc_gain(input logic narrow, input real f3);
    inp = vcm + AMPLITUDE / 2.0;
    inn = vcm - AMPLITUDE / 2.0;
    #(SETTLE * 1.0e9 / f3);
    $display("model_tb: range %0d dc_gain %0.6f", narrow, (outp - outn) / AMPLITUDE);
    inp = vcm;
    inn = vcm;
  endtask

  // Drive one tone and project the output on it over whole periods
  task automatic tone(input logic narrow, input real frequency);
    int  steps;
    real t;
    real vin;
    real in_phase;
    real quadrature;
    real amplitude;
    steps      = $rtoi(1.0e9 / frequency / STEP_NS + 0.5);
    in_phase   = 0.0;
    quadrature = 0.0;
    for (int period = 0; period < SETTLE + MEASURE; period++) begin
      for (int k = 0; k < steps; k++) begin
        t   = TWO_PI * k / steps;
        vin = AMPLITUDE * $sin(t);
        inp = vcm + vin / 2.0;
        inn = vcm - vin / 2.0;
        #(STEP_NS);
        if (period >= SETTLE) begin
          in_phase   = in_phase + (outp - outn) * $sin(t);
          quadrature = quadrature + (outp - outn) * $cos(t);
        end
      end
    end
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / (MEASURE * steps);
    $display("model_tb: range %0d tone %0.3f gain %0.6f", narrow, 1.0e9 / (steps * STEP_NS),
             amplitude / AMPLITUDE);
    inp = vcm;
    inn = vcm;
  endtask

  // Step both ranges
  initial begin
    real f3;
    #200 rst_n = 1'b1;
    for (int narrow = 0; narrow < 2; narrow++) begin
      f3 = narrow ? F3_NARROW : F3_WIDE;
      wake(narrow[0]);
      dc_gain(narrow[0], f3);
      for (int i = 0; i < TONES; i++) begin
        tone(narrow[0], f3 * (1.0 - SPAN / 2.0 + SPAN * i / (TONES - 1)));
      end
    end
    $finish;
  end

endmodule
