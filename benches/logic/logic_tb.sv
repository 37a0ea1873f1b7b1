// Matkap sequencer bench

`timescale 1ns / 1ps

module logic_tb;

  // Sequence counts, from Matkap architecture, section "Sequencer"
  localparam int HOLD_CYCLES   = 30;
  localparam int BIAS_CYCLES   = 20;
  localparam int SETTLE_CYCLES = 5;

  // Analog operating point and tolerances
  localparam real VCM            = 1.0;
  localparam real VIN            = 0.1;
  localparam real GAIN           = 1.0;
  localparam real IREF_ON        = 10.0e-6;
  localparam real BIAS_DELAY_NS  = 500.0;
  localparam real DIFF_TOLERANCE = 2.0e-3;
  localparam real CM_TOLERANCE   = 20.0e-3;

  // Give up on a case after this many cycles, and on the run after this time
  localparam int  WAIT_LIMIT = 400;
  localparam real RUN_LIMIT  = 5.0e6;

  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] HOLD_AZ = 3'd1;
  localparam logic [2:0] HOLD    = 3'd2;
  localparam logic [2:0] SETTLE  = 3'd3;
  localparam logic [2:0] READY   = 3'd4;

  real  inp   = VCM + VIN / 2.0;
  real  inn   = VCM - VIN / 2.0;
  real  outp;
  real  outn;
  real  vcm   = VCM;
  real  iref  = IREF_ON;
  real  vdd   = 3.3;
  real  vddl  = 1.2;
  real  vss   = 0.0;
  logic en    = 1'b0;
  logic range = 1'b0;
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic ready;

  matkap_model #(
    .GAIN_WIDE   (GAIN),
    .GAIN_NARROW (GAIN),
    .BIAS_DELAY  (BIAS_DELAY_NS * 1.0e-9)
  ) dut (.*);

  // 10 MHz clock, rising at every multiple of 100 ns
  initial forever begin
    clk = 1'b1;
    #50;
    clk = 1'b0;
    #50;
  end

  int    failures = 0;
  int    releases = 0;
  int    wakes    = 0;
  string case_name = "start-up";

  function automatic void fail(input string what);
    failures++;
    $display("logic_tb: FAIL at %0.3f ns (%s): %s", $realtime, case_name, what);
  endfunction

  // Reference sequence
  // The expected state after each clock edge, stepped from the inputs sampled at that edge. An input
  // that the bench moved at the very instant of an edge may or may not be caught by the flops, so
  // both readings are kept as candidates until the outputs tell them apart.

  typedef struct packed {
    logic [1:0] en_seen;
    logic [1:0] range_seen;
    logic [1:0] bias_seen;
    logic [2:0] phase;
    logic [7:0] since;
    logic [7:0] bias_run;
    logic [7:0] settled;
    logic       rng;
    logic       rng_moved;
  } expect_t;

  localparam int MAX_CANDIDATES = 8;

  expect_t candidates [MAX_CANDIDATES];
  int      candidate_count = 1;

  function automatic logic [7:0] count_up(input logic [7:0] value);
    return value == 8'hff ? value : value + 8'd1;
  endfunction

  function automatic expect_t step(input expect_t now, input logic en_now, input logic range_now,
                                   input logic bias_now);
    expect_t next;
    next            = now;
    next.en_seen    = {now.en_seen[0], en_now};
    next.range_seen = {now.range_seen[0], range_now};
    next.bias_seen  = {now.bias_seen[0], bias_now};

    // Count the edges with bias_ok high after its synchronizer
    next.bias_run = now.bias_seen[1] ? count_up(now.bias_run) : 8'd0;

    // Follow the synchronized range, and note a change while powered
    next.rng       = now.range_seen[0];
    next.rng_moved = now.phase != OFF && next.rng != now.rng;

    // Power down, start, restart or advance
    if (!now.en_seen[1]) begin
      next.phase = OFF;
    end else if (now.phase == OFF || now.rng_moved) begin
      next.phase = HOLD_AZ;
      next.since = 8'd0;
    end else begin
      case (now.phase)
        HOLD_AZ: begin
          next.since = count_up(now.since);
          if (next.since >= HOLD_CYCLES && next.bias_run >= BIAS_CYCLES) next.phase = HOLD;
        end
        HOLD: begin
          next.phase   = SETTLE;
          next.settled = 8'd0;
        end
        SETTLE: begin
          next.settled = count_up(now.settled);
          if (next.settled == SETTLE_CYCLES) next.phase = READY;
        end
        default: ;
      endcase
    end
    return next;
  endfunction

  function automatic logic [3:0] outputs_of(input expect_t state);
    return {state.phase != OFF, state.phase == HOLD_AZ || state.phase == HOLD,
            state.phase == HOLD_AZ, state.phase == READY};
  endfunction

  function automatic string phase_name(input logic [2:0] phase);
    case (phase)
      OFF:     return "power-down";
      HOLD_AZ: return "hold with az";
      HOLD:    return "hold after az";
      SETTLE:  return "settle";
      READY:   return "ready";
      default: return "unknown";
    endcase
  endfunction

  function automatic void reset_candidates();
    candidates[0]   = '0;
    candidate_count = 1;
  endfunction

  // Record when en and range last moved, and their value before

  realtime en_moved_at    = -1.0;
  realtime range_moved_at = -1.0;
  logic    en_before      = 1'b0;
  logic    en_latest      = 1'b0;
  logic    range_before   = 1'b0;
  logic    range_latest   = 1'b0;

  always @(en) begin
    if ($realtime != en_moved_at) begin
      en_before   = en_latest;
      en_moved_at = $realtime;
    end
    en_latest = en;
  end

  always @(range) begin
    if ($realtime != range_moved_at) begin
      range_before   = range_latest;
      range_moved_at = $realtime;
    end
    range_latest = range;
  end

  logic [4:0] observed;
  logic [4:0] previous;
  logic [4:0] last_edge;
  logic       az_fell_before = 1'b0;
  logic       restart_due = 1'b0;
  int         en_low_edges = 0;
  int         since_start = 0;
  realtime    gclk_rose_at = -1.0;
  realtime    pd_rose_at = -1.0;
  realtime    reset_fell_at = -1.0;

  function automatic logic [4:0] sample_outputs();
    return {dut.seq.pd_n, dut.seq.hold, dut.seq.az, ready, dut.seq.rng};
  endfunction

  function automatic string describe(input logic [4:0] value);
    return $sformatf("pd_n %b hold %b az %b ready %b rng %b", value[4], value[3], value[2], value[1],
                     value[0]);
  endfunction

  always @(posedge dut.seq.gclk) gclk_rose_at = $realtime;
  always @(posedge dut.seq.pd_n) pd_rose_at = $realtime;

  // Check the outputs at the analog DC point
  function automatic void check_dc_point(input string moment);
    real differential;
    real common;
    differential = outp - outn;
    common       = (outp + outn) / 2.0;
    if (differential - GAIN * VIN > DIFF_TOLERANCE || GAIN * VIN - differential > DIFF_TOLERANCE)
      fail($sformatf("differential output %0.4f V at %s, expected %0.4f V", differential, moment,
                     GAIN * VIN));
    if (common - VCM > CM_TOLERANCE || VCM - common > CM_TOLERANCE)
      fail($sformatf("common-mode output %0.4f V at %s, expected %0.4f V", common, moment, VCM));
  endfunction

  // Check the outputs at vss in power-down, as the model drives them
  function automatic void check_powered_down_outputs();
    if (outp != vss || outn != vss)
      fail($sformatf("outputs %0.4f V and %0.4f V in power-down, expected vss", outp, outn));
  endfunction

  // Check the reset values at once after rst_n falls
  always @(negedge rst_n) begin
    reset_fell_at = $realtime;
    #0.001;
    observed = sample_outputs();
    if (observed !== 5'b0)
      fail($sformatf("outputs not at power-down 1 ps after rst_n fell: %s", describe(observed)));
    check_powered_down_outputs();
    reset_candidates();
    last_edge = observed;
  end

  // Step the reference and check the outputs 1 ps after each rising clock edge
  always @(posedge clk) begin
    realtime edge_time;
    logic    bias_now;
    logic    en_options [2];
    logic    range_options [2];
    int      en_choices;
    int      range_choices;
    expect_t stepped [MAX_CANDIDATES * 4];
    int      stepped_count;
    int      kept;
    logic    present;

    // Sample bias_ok before the edge's own updates
    bias_now = dut.bias_ok;
    edge_time = $realtime;
    #0.001;
    previous = last_edge;
    observed = sample_outputs();
    last_edge = observed;

    if ($isunknown(observed)) fail($sformatf("unknown output: %s", describe(observed)));

    if (!rst_n || reset_fell_at == edge_time) begin
      if (observed !== 5'b0) fail($sformatf("outputs in reset: %s", describe(observed)));
      reset_candidates();
      since_start  = 0;
      en_low_edges = 0;
    end else begin

      // Take both readings of an input moved at this edge
      en_choices    = 1;
      en_options[0] = en_latest;
      if (en_moved_at == edge_time && en_before !== en_latest) begin
        en_options[1] = en_before;
        en_choices    = 2;
      end
      range_choices    = 1;
      range_options[0] = range_latest;
      if (range_moved_at == edge_time && range_before !== range_latest) begin
        range_options[1] = range_before;
        range_choices    = 2;
      end

      // Step every candidate with every reading
      stepped_count = 0;
      for (int c = 0; c < candidate_count; c++) begin
        for (int e = 0; e < en_choices; e++) begin
          for (int r = 0; r < range_choices; r++) begin
            expect_t next;
            next    = step(candidates[c], en_options[e], range_options[r], bias_now);
            present = 1'b0;
            for (int k = 0; k < stepped_count; k++) if (stepped[k] == next) present = 1'b1;
            if (!present) begin
              stepped[stepped_count] = next;
              stepped_count++;
            end
          end
        end
      end

      // Keep the candidates that the outputs agree with
      kept = 0;
      for (int k = 0; k < stepped_count; k++) begin
        expect_t    option;
        logic [3:0] expected;
        option   = stepped[k];
        expected = outputs_of(option);
        if (expected === observed[4:1] && (!expected[3] || option.rng === observed[0])) begin
          if (kept < MAX_CANDIDATES) candidates[kept] = option;
          kept++;
        end
      end
      if (kept > MAX_CANDIDATES) begin
        fail($sformatf("%0d candidate states, more than the bench keeps", kept));
        kept = MAX_CANDIDATES;
      end

      // Report a mismatch and follow the outputs from here
      if (kept == 0) begin
        expect_t guess;
        guess = stepped[0];
        fail($sformatf("expected %s (%s), got %s", phase_name(guess.phase),
                       describe({outputs_of(guess), guess.rng}), describe(observed)));
        if (!observed[4])      guess.phase = OFF;
        else if (observed[2])  guess.phase = HOLD_AZ;
        else if (observed[3])  guess.phase = HOLD;
        else if (observed[1])  guess.phase = READY;
        else                   guess.phase = SETTLE;
        guess.rng       = observed[0];
        candidates[0]   = guess;
        kept            = 1;
      end
      candidate_count = kept;

      // Count the edges since the last start or restart, seen from the outputs
      if ((observed[4] && !previous[4]) || (observed[2] && !previous[2]) ||
          (previous[4] && observed[4] && restart_due))
        since_start = 0;
      else
        since_start++;

      // Keep az, hold, pd_n and ready nested
      if (observed[2] && !observed[3]) fail("az high without hold");
      if (observed[3] && !observed[4]) fail("hold high without pd_n");
      if (observed[1] && (observed[3] || !observed[4])) fail("ready high in hold or power-down");

      // Drop az exactly one edge before hold on every release
      if (previous[4] && observed[4] && previous[2] && !observed[2]) begin
        releases++;
        if (!observed[3]) fail("az fell together with hold");
        check_dc_point("the end of az");
      end
      if (previous[4] && observed[4] && previous[3] && !observed[3] && !az_fell_before)
        fail("hold fell without az falling one edge before");

      // Raise ready only after the counted hold and settle
      if (observed[1] && !previous[1]) begin
        if (since_start < HOLD_CYCLES + SETTLE_CYCLES)
          fail($sformatf("ready rose %0d edges after the last start, expected at least %0d",
                         since_start, HOLD_CYCLES + SETTLE_CYCLES));
        check_dc_point("ready");
      end

      // Stop the gated clock once en has been low for four edges
      if (en_options[0] == 1'b0 && en_choices == 1) en_low_edges++;
      else                                         en_low_edges = 0;
      if (en_low_edges > 3 && gclk_rose_at == edge_time) fail("gated clock runs in power-down");
    end

    if (observed[4] && !previous[4]) wakes++;
    if (!observed[4]) check_powered_down_outputs();
    az_fell_before = previous[2] && !observed[2];
    restart_due    = previous[4] && observed[4] && previous[0] !== observed[0];
  end

  // Check that the outputs hold still between rising edges
  always @(negedge clk) begin
    #0.001;
    if (rst_n && reset_fell_at < $realtime - 50.0 && sample_outputs() !== last_edge)
      fail($sformatf("outputs moved between clock edges: %s", describe(sample_outputs())));
  end

  // Keep bias_ok low for BIAS_DELAY after each wake, as the model states
  always @(posedge dut.bias_ok) begin
    if ($realtime - pd_rose_at < BIAS_DELAY_NS - 0.001)
      fail($sformatf("bias_ok rose %0.1f ns after pd_n, before the bias delay", $realtime - pd_rose_at));
  end

  // Stimulus helpers

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #0.002;
  endtask

  // Move to a clock phase in ns after the rising edge, in this cycle if it is still ahead
  // Phase 0 is reached either from the edge itself, after the flops have seen it, or by a delay
  // scheduled ahead of the clock, which can put the change before them.
  task automatic move_to(input int phase, input bit after_edge);
    real now;
    now = $realtime - 100.0 * $floor($realtime / 100.0);
    if (phase == 0 && after_edge) @(posedge clk);
    else if (phase > now)         #(phase - now);
    else                          #(100.0 - now + phase);
  endtask

  // Wait for a sequence event, at most WAIT_LIMIT edges
  localparam int WAKE    = 0;
  localparam int RELEASE = 1;
  localparam int SETTLED = 2;
  localparam int READIED = 3;
  localparam int ASLEEP  = 4;

  function automatic string event_name(input int event_kind);
    case (event_kind)
      WAKE:    return "pd_n to rise";
      RELEASE: return "az to fall";
      SETTLED: return "hold to fall";
      READIED: return "ready";
      default: return "power-down";
    endcase
  endfunction

  task automatic wait_for(input int event_kind);
    for (int i = 0; i < WAIT_LIMIT; i++) begin
      @(posedge clk);
      #0.002;
      case (event_kind)
        WAKE:    if (dut.seq.pd_n) return;
        RELEASE: if (dut.seq.pd_n && !dut.seq.az) return;
        SETTLED: if (dut.seq.pd_n && !dut.seq.hold) return;
        READIED: if (ready) return;
        ASLEEP:  if (!dut.seq.pd_n) return;
        default: ;
      endcase
    end
    fail($sformatf("waited %0d edges for %s", WAIT_LIMIT, event_name(event_kind)));
  endtask

  // Return to a quiet power-down
  task automatic power_down();
    move_to(25, 1'b0);
    en    = 1'b0;
    iref  = IREF_ON;
    rst_n = 1'b1;
    wait_for(ASLEEP);
    edges(6);
  endtask

  // Wake and step into one state, depth edges deep
  localparam int IN_POWER_DOWN = 0;
  localparam int IN_HOLD_AZ    = 1;
  localparam int IN_HOLD       = 2;
  localparam int IN_SETTLE     = 3;
  localparam int IN_READY      = 4;

  function automatic string state_name(input int state);
    case (state)
      IN_POWER_DOWN: return "power-down";
      IN_HOLD_AZ:    return "hold with az";
      IN_HOLD:       return "hold after az";
      IN_SETTLE:     return "settle";
      default:       return "ready";
    endcase
  endfunction

  task automatic reach(input int state, input int depth);
    if (state == IN_POWER_DOWN) return;
    move_to(25, 1'b0);
    en = 1'b1;
    wait_for(WAKE);
    case (state)
      IN_HOLD_AZ: edges(depth);
      IN_HOLD:    wait_for(RELEASE);
      IN_SETTLE: begin
        wait_for(SETTLED);
        edges(depth);
      end
      IN_READY: begin
        wait_for(READIED);
        edges(depth);
      end
      default: ;
    endcase
  endtask

  // Finish a wake and check that it reached ready
  task automatic finish_wake();
    if (!en) begin
      move_to(25, 1'b0);
      en = 1'b1;
    end
    wait_for(READIED);
    edges(3);
  endtask

  // Cases

  int phases [7] = '{0, 1, 25, 49, 50, 51, 99};
  int hold_depths [7] = '{0, 1, 5, 12, 26, 28, 29};
  int gaps [7] = '{40, 100, 150, 200, 300, 1000, 2500};

  initial begin
    #RUN_LIMIT;
    $display("logic_tb: FAIL at %0.3f ns: run limit reached, the cases did not finish", $realtime);
    $finish;
  end

  initial begin
    $display("logic_tb: starting, clock 10 MHz, hold %0d, bias %0d, settle %0d cycles", HOLD_CYCLES,
             BIAS_CYCLES, SETTLE_CYCLES);

    // Leave reset in power-down
    #225 rst_n = 1'b1;
    edges(4);

    // Wake normally in each range
    $display("logic_tb: normal wakes");
    for (int narrow = 0; narrow < 2; narrow++) begin
      case_name = $sformatf("normal wake, range %0d", narrow);
      range = narrow[0];
      edges(3);
      finish_wake();
      edges(20);
      power_down();
    end
    range = 1'b0;

    // Raise en at every phase from power-down, and drop it at every phase in every other state
    $display("logic_tb: en at every clock phase and in every state");
    for (int state = IN_POWER_DOWN; state <= IN_READY; state++) begin
      for (int p = 0; p < 7; p++) begin
        for (int late = 0; late < (phases[p] == 0 ? 2 : 1); late++) begin
          int    gap;
          string where;
          string level;
          gap   = gaps[(p + state) % 7];
          where = "";
          if (phases[p] == 0) where = late ? " after the edge" : " before the edge";
          level = "low";
          if (state == IN_POWER_DOWN) level = "high";
          case_name = $sformatf("en in %s at phase %0d%s, %s for %0d ns", state_name(state), phases[p],
                                where, level, gap);
          reach(state, state == IN_HOLD_AZ ? hold_depths[p] : state == IN_SETTLE ? p % 5 : p);
          move_to(phases[p], late[0]);
          if (state == IN_POWER_DOWN) begin
            // Pulse en from power-down, then wake for good at the same phase
            en = 1'b1;
            #(gap);
            en = 1'b0;
            edges(8);
            move_to(phases[p], late[0]);
            en = 1'b1;
          end else begin
            en = 1'b0;
            #(gap);
            en = 1'b1;
          end
          finish_wake();
          power_down();
        end
      end
    end

    // Change the range in every state
    $display("logic_tb: range changes");
    for (int state = IN_POWER_DOWN; state <= IN_READY; state++) begin
      for (int d = 0; d < 5; d++) begin
        int depth;
        depth = state == IN_HOLD_AZ ? hold_depths[d + 2] : d;
        case_name = $sformatf("range change in %s, depth %0d", state_name(state), depth);
        reach(state, depth);
        move_to(d == 4 ? 0 : 25 + 10 * d, d[0]);
        range = !range;
        if (state == IN_POWER_DOWN) begin
          // Change it again around the wake
          edges(2 + d);
          move_to(25, 1'b0);
          en = 1'b1;
          if (d >= 2) begin
            edges(d - 2);
            move_to(75, 1'b0);
            range = !range;
          end
        end
        finish_wake();
        power_down();
      end
    end

    // Toggle the range back after one cycle, and within one cycle
    for (int g = 0; g < 3; g++) begin
      case_name = $sformatf("range toggled for %0d ns in ready", gaps[g]);
      reach(IN_READY, 2);
      move_to(25, 1'b0);
      range = !range;
      #(gaps[g]);
      range = !range;
      finish_wake();
      power_down();
    end

    // Wake with iref absent, then restore it
    $display("logic_tb: bias_ok cases");
    case_name = "iref absent at enable";
    iref = 0.0;
    reach(IN_HOLD_AZ, 150);
    if (ready || !dut.seq.hold || !dut.seq.az) fail("released without bias_ok");
    move_to(25, 1'b0);
    iref = IREF_ON;
    finish_wake();
    power_down();

    // Drop iref in hold for a few cycles at several depths
    for (int depth = 4; depth <= 30; depth += 2) begin
      for (int length = 1; length <= 10; length += 9) begin
        case_name = $sformatf("iref low for %0d cycles after hold edge %0d", length, depth);
        reach(IN_HOLD_AZ, depth);
        move_to(25, 1'b0);
        iref = 0.0;
        #(100 * length);
        iref = IREF_ON;
        finish_wake();
        power_down();
      end
    end

    // Glitch iref for a single sample at the edges of the bias window
    for (int depth = 5; depth <= 29; depth++) begin
      if (depth > 10 && depth < 25) continue;
      case_name = $sformatf("iref glitch, one sample low after hold edge %0d", depth);
      reach(IN_HOLD_AZ, depth);
      move_to(25, 1'b0);
      iref = 0.0;
      #100;
      iref = IREF_ON;
      finish_wake();
      power_down();
    end

    // Glitch iref between two edges, and drop it after the release
    case_name = "iref glitch between edges";
    reach(IN_HOLD_AZ, 20);
    move_to(25, 1'b0);
    iref = 0.0;
    #40;
    iref = IREF_ON;
    finish_wake();
    power_down();
    for (int state = IN_HOLD; state <= IN_READY; state++) begin
      case_name = $sformatf("iref low for 5 cycles in %s", state_name(state));
      reach(state, 1);
      move_to(25, 1'b0);
      iref = 0.0;
      #500;
      iref = IREF_ON;
      finish_wake();
      power_down();
    end

    // Assert rst_n in every state
    $display("logic_tb: rst_n in every state");
    for (int state = IN_POWER_DOWN; state <= IN_READY; state++) begin
      for (int r = 0; r < 3; r++) begin
        int phase;
        int length;
        phase  = r == 0 ? 0 : r == 1 ? 25 : 75;
        length = r == 0 ? 30 : r == 1 ? 150 : 520;
        case_name = $sformatf("rst_n at phase %0d in %s for %0d ns", phase, state_name(state), length);
        reach(state, state == IN_HOLD_AZ ? 10 + r : r);
        move_to(phase, r[0]);
        rst_n = 1'b0;
        #(length);
        rst_n = 1'b1;
        if (state == IN_POWER_DOWN) en = 1'b1;
        finish_wake();
        power_down();
      end
    end

    edges(10);
    $display("logic_tb: %0d wakes, %0d releases checked", wakes, releases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
