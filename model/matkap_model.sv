// Matkap real-number model

`timescale 1ns / 1ps

module matkap_model #(
  // Biquad per range, 0 wide and 1 narrow
  parameter real F0_WIDE     = 50.0e3,
  parameter real Q_WIDE      = 0.72,
  parameter real GAIN_WIDE   = 1.0,
  parameter real LAG_WIDE    = 75.0e-9,
  parameter real F0_NARROW   = 5.0e3,
  parameter real Q_NARROW    = 0.70,
  parameter real GAIN_NARROW = 1.0,
  parameter real LAG_NARROW  = 1.1e-6,

  // Hold-mode pole and the bias detector
  parameter real TAU_HOLD    = 0.6e-6,
  parameter real IREF_OK     = 3.0e-6,
  parameter real BIAS_DELAY  = 0.5e-6,

  // Supply presence
  parameter real VDD_MIN     = 2.7,
  parameter real VDDL_MIN    = 0.9,

  // Integration step in ns
  parameter real STEP_NS     = 5.0
) (
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  real  vcm,
  input  real  iref,
  input  logic en,
  input  logic range,
  input  logic clk,
  input  logic rst_n,
  output logic ready,
  input  real  vdd,
  input  real  vddl,
  input  real  vss
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real STEP   = STEP_NS * 1.0e-9;

  logic pd_n;
  logic hold;
  logic az;
  logic rng;
  logic bias_ok;
  logic powered;
  logic bias_on;

  real x1;
  real x2;
  real v1;
  real vout;
  real w0;
  real q;
  real gain;
  real lag;

  // Sequencer RTL
  matkap_seq seq (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en & powered),
    .range   (range),
    .bias_ok (bias_ok),
    .pd_n    (pd_n),
    .hold    (hold),
    .az      (az),
    .rng     (rng),
    .ready   (ready)
  );

  // Bias detector
  // bias_ok follows pd_n once the mirrors have had BIAS_DELAY to start. Each change of pd_n
  // restarts the delay, so a short wake leaves no rise pending for the next one.
  assign powered = vdd - vss >= VDD_MIN && vddl - vss >= VDDL_MIN;

  int wakes = 0;

  task automatic start_bias(input int wake);
    #(BIAS_DELAY * 1.0e9);
    if (wake == wakes && pd_n) bias_on = 1'b1;
  endtask

  initial bias_on = 1'b0;

  always @(pd_n) begin
    wakes   = wakes + 1;
    bias_on = 1'b0;
    if (pd_n) begin
      fork
        start_bias(wakes);
      join_none
    end
  end

  assign bias_ok = pd_n && bias_on && iref >= IREF_OK;

  // Range parameters
  always @* begin
    if (rng) begin
      w0   = TWO_PI * F0_NARROW;
      q    = Q_NARROW;
      gain = GAIN_NARROW;
      lag  = LAG_NARROW;
    end else begin
      w0   = TWO_PI * F0_WIDE;
      q    = Q_WIDE;
      gain = GAIN_WIDE;
      lag  = LAG_WIDE;
    end
  end

  // Step the two integrators
  // Each integrator is w0/s with a zero at 1/lag, which stands for the multiplier's loss angle
  // less the part that the OTA's finite bandwidth takes off it:
  //   e1   = gain vin - vout - v1 / q
  //   dx1/dt = w0 e1,   v1   = x1 + lag dx1/dt
  //   dx2/dt = w0 v1,   vout = x2 + lag dx2/dt
  // v1 and vout are solved from the states first, because the zeros make both outputs depend on
  // their own inputs. In hold the resistor copies and the multipliers in unity feedback give one
  // fast pole that takes the output to the DC point, and in power-down both states are cleared.
  initial begin
    x1   = 0.0;
    x2   = 0.0;
    v1   = 0.0;
    vout = 0.0;
  end

  always #(STEP_NS) begin
    real vin;
    real alpha;
    vin   = inp - inn;
    alpha = lag * w0;
    if (!pd_n || !powered) begin
      x1 = 0.0;
      x2 = 0.0;
    end else if (hold) begin
      x1 = 0.0;
      x2 = x2 + STEP * (gain * vin - x2) / TAU_HOLD;
    end else begin
      v1 = (x1 + alpha * (gain * vin - x2)) / (1.0 + alpha / q + alpha * alpha);
      x1 = x1 + STEP * w0 * (gain * vin - (x2 + alpha * v1) - v1 / q);
      x2 = x2 + STEP * w0 * v1;
    end
    v1   = (x1 + alpha * (gain * vin - x2)) / (1.0 + alpha / q + alpha * alpha);
    vout = hold ? x2 : x2 + alpha * v1;
  end

  // Drive the outputs about vcm, and to vss while powered down
  assign outp = pd_n && powered ? vcm + vout / 2.0 : vss;
  assign outn = pd_n && powered ? vcm - vout / 2.0 : vss;

endmodule
