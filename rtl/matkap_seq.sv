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
  output logic rng,
  output logic ready
);

  localparam int COUNT_MAX   = HOLD_CYCLES > SETTLE_CYCLES ? HOLD_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);
  localparam int BIAS_WIDTH  = $clog2(BIAS_CYCLES + 1);

  logic [1:0] en_sync;
  logic       en_synced;
  logic       clock_on;
  logic       gclk;

  logic [1:0] range_sync;
  logic [1:0] bias_sync;
  logic       range_last;
  logic [1:0] armed;

  logic [COUNT_WIDTH-1:0] count;
  logic [BIAS_WIDTH-1:0]  bias_count;

  logic go_off;
  logic restart;
  logic hold_done;
  logic bias_done;
  logic settle_done;

  // Synchronize en on the free-running clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en_sync <= '0;
    else        en_sync <= {en_sync[0], en};
  end

  assign en_synced = en_sync[1];

  // Gate the clock of everything else
  // The gate stays open until the state has fallen back to power-down, so
  // that the flops see the edge which takes them there.
  assign clock_on = en_synced | pd_n;

  matkap_icg clock_gate (
    .clk    (clk),
    .enable (clock_on),
    .gclk   (gclk)
  );

  // Decode the sequence conditions
  // The range compare and the bias count are masked for the first gated
  // edges after power-down, because the synchronizers still hold the values
  // from before the clock stopped.
  assign go_off      = !en_synced;
  assign restart     = armed[1] && (range_sync[1] != range_last);
  assign hold_done   = count == COUNT_WIDTH'(HOLD_CYCLES - 1);
  assign bias_done   = armed[0] && bias_sync[1] && bias_count >= BIAS_WIDTH'(BIAS_CYCLES - 1);
  assign settle_done = count == COUNT_WIDTH'(SETTLE_CYCLES - 1);

  // Run the gated domain
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      range_sync <= '0;
      bias_sync  <= '0;
      range_last <= 1'b0;
      armed      <= '0;
      count      <= '0;
      bias_count <= '0;
      pd_n       <= 1'b0;
      hold       <= 1'b0;
      ready      <= 1'b0;
    end else begin
      range_sync <= {range_sync[0], range};
      bias_sync  <= {bias_sync[0], bias_ok};
      range_last <= range_sync[1];

      if (go_off) begin
        armed      <= '0;
        count      <= '0;
        bias_count <= '0;
        pd_n       <= 1'b0;
        hold       <= 1'b0;
        ready      <= 1'b0;
      end else if (!pd_n || restart) begin
        armed      <= {armed[0], pd_n};
        count      <= '0;
        bias_count <= '0;
        pd_n       <= 1'b1;
        hold       <= 1'b1;
        ready      <= 1'b0;
      end else begin
        armed <= {armed[0], 1'b1};

        if (hold) begin
          if (!(armed[0] && bias_sync[1]))
            bias_count <= '0;
          else if (!bias_done)
            bias_count <= bias_count + 1'b1;

          if (hold_done && bias_done) begin
            hold  <= 1'b0;
            count <= '0;
          end else if (!hold_done) begin
            count <= count + 1'b1;
          end
        end else if (!ready) begin
          if (settle_done) ready <= 1'b1;
          else             count <= count + 1'b1;
        end
      end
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
