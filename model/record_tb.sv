// Matkap telemetry record

`timescale 1ns / 1ps

module record_tb;

  localparam real TWO_PI  = 6.283185307179586;
  localparam real STEP_NS = 5.0;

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

  integer file;

  matkap_model dut (.*);

  // Model parameters from the block simulations, as defparams
  `include "parameters.svh"

  // 10 MHz clock
  always #50 clk = !clk;

  // Current-sense signal of one rail, as a differential voltage
  // A 200 mV load with 20 mV of 500 kHz regulator ripple and a 12 kHz load swing of 40 mV,
  // a step to 600 mV with a 1 us edge at 1 ms and back at 3.5 ms.
  function automatic real sense(input real t);
    real load;
    if (t < 1.0e-3)          load = 0.2;
    else if (t < 1.001e-3)   load = 0.2 + 0.4 * (t - 1.0e-3) / 1.0e-6;
    else if (t < 3.5e-3)     load = 0.6;
    else if (t < 3.501e-3)   load = 0.6 - 0.4 * (t - 3.5e-3) / 1.0e-6;
    else                     load = 0.2;
    return load + 0.02 * $sin(TWO_PI * 500.0e3 * t) + 0.04 * $sin(TWO_PI * 12.0e3 * t);
  endfunction

  // Drive the input every step
  always #(STEP_NS) begin
    real vin;
    vin = sense($realtime * 1.0e-9);
    inp = vcm + vin / 2.0;
    inn = vcm - vin / 2.0;
  end

  // Write a sample every 0.4 us, off the ripple's period
  always #400 begin
    $fdisplay(file, "%0.6f,%0.6f,%0.6f,%0d,%0d", $realtime * 1.0e-3, inp - inn, outp - outn,
              ready, range);
  end

  // Wake in the wide range, change to the narrow range at 2.5 ms
  initial begin
    file = $fopen("record.csv", "w");
    $fdisplay(file, "time_us,input_v,output_v,ready,range");
    #200 rst_n = 1'b1;
    #800 en = 1'b1;
    #2499000 range = 1'b1;
    #2500000;
    $fclose(file);
    $display("record_tb: wrote record.csv");
    $finish;
  end

endmodule
