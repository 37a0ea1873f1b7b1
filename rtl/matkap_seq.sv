// Matkap wake-up sequencer

module matkap_seq #(
  parameter int HOLD_CYCLES   = 30,
  parameter int BIAS_CYCLES   = 20,
  parameter int SETTLE_CYCLES = 5
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic range,
  input  logic bias_ok,
  output logic pd_n,
  output logic hold,
  output logic az,
  output logic rng,
  output logic ready
);

  localparam int COUNT_MAX   = HOLD_CYCLES > SETTLE_CYCLES ? HOLD_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX);

  // A bias_ok low sample holds the count at BIAS_FLOOR, so the last
  // BIAS_CYCLES samples before az falls are all high.
  localparam int BIAS_FLOOR = HOLD_CYCLES - BIAS_CYCLES;

  logic       clock_on;
  logic       gclk;

  logic [1:0] en_sync;
  logic [1:0] range_sync;
  logic [1:0] bias_sync;
  logic       en_synced;
  logic       bias_synced;
  logic       tracking;
  logic       range_last;

  logic [COUNT_WIDTH-1:0] count;

  logic restart;
  logic hold_done;
  logic bias_low;
  logic settle_done;

  // Gate the clock from en itself
  // The enable is asynchronous, so the first gated edge can be a runt.
  // That is harmless, because in power-down every flop but en_sync[0] loads
  // its own value (the range and bias synchronizers only track once
  // en_sync[0] is high), and en_sync[0] is the synchronizer's first stage.
  // The synchronizer bits keep the gate open after a short en pulse, so the
  // state always returns to power-down before the clock stops.
  assign clock_on = en | en_sync[0] | en_sync[1] | pd_n;

  matkap_icg clock_gate (
    .clk    (clk),
    .enable (clock_on),
    .gclk   (gclk)
  );

  // Decode the sequence conditions
  assign en_synced   = en_sync[1];
  assign bias_synced = bias_sync[1];
  assign tracking    = en_sync[0] | pd_n;
  assign restart     = range_sync[1] != range_last;
  assign hold_done   = count == COUNT_WIDTH'(HOLD_CYCLES - 1);
  assign bias_low    = !bias_synced && count >= COUNT_WIDTH'(BIAS_FLOOR);
  assign settle_done = count == COUNT_WIDTH'(SETTLE_CYCLES - 1);

  // Synchronize the inputs
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= '0;
      range_sync <= '0;
      bias_sync  <= '0;
    end else begin
      en_sync <= {en_sync[0], en};
      if (tracking) begin
        range_sync <= {range_sync[0], range};
        bias_sync  <= {bias_sync[0], bias_ok};
      end
    end
  end

  // Keep the range of the current hold
  // On the wake edge range_sync[0] is loaded, because range_sync[1] may
  // still hold a value from before power-down.
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n)         range_last <= 1'b0;
    else if (pd_n)      range_last <= range_sync[1];
    else if (en_synced) range_last <= range_sync[0];
  end

  // Step the sequence on one counter
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      pd_n  <= 1'b0;
      hold  <= 1'b0;
      az    <= 1'b0;
      ready <= 1'b0;
    end else if (!en_synced) begin
      count <= '0;
      pd_n  <= 1'b0;
      hold  <= 1'b0;
      az    <= 1'b0;
      ready <= 1'b0;
    end else if (!pd_n || restart) begin
      count <= '0;
      pd_n  <= 1'b1;
      hold  <= 1'b1;
      az    <= 1'b1;
      ready <= 1'b0;
    end else if (az) begin
      if (hold_done && bias_synced) begin
        count <= '0;
        az    <= 1'b0;
      end else if (bias_low) begin
        count <= COUNT_WIDTH'(BIAS_FLOOR);
      end else begin
        count <= count + 1'b1;
      end
    end else if (hold) begin
      hold <= 1'b0;
    end else if (!ready) begin
      if (settle_done) ready <= 1'b1;
      else             count <= count + 1'b1;
    end
  end

  assign rng = range_sync[1];

endmodule

// Clock gate
// Synthesis instantiates the kit's latch-based gate directly, because
// Yosys does not infer integrated clock gates. Simulation uses the same
// function, a latch open while clk is low followed by an AND.
module matkap_icg (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .GCLK (gclk),
    .CLK  (clk),
    .GATE (enable)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk & enable_latched;
`endif

endmodule
