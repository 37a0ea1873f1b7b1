// Matkap sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam int RUNNING      = 0;
  localparam int STOPPED_LOW  = 1;
  localparam int STOPPED_HIGH = 2;
  localparam int STOPPED_X    = 3;

  localparam int KNOWN  = 0;
  localparam int ALL_X  = 1;
  localparam int RANDOM = 2;

  logic clk     = 1'bx;
  logic rst_n   = 1'bx;
  logic en      = 1'bx;
  logic range   = 1'bx;
  logic bias_ok = 1'bx;
  wire  pd_n;
  wire  hold;
  wire  az;
  wire  rng;
  wire  ready;

  matkap_seq dut (.*);

  int    unknowns    = 0;
  int    checks      = 0;
  int    clock_mode  = STOPPED_X;
  int    input_mode  = ALL_X;
  int    seed        = 20240;
  string case_name   = "power-up";

  // Clock of 100 ns period in every mode but the stopped ones
  initial forever begin
    #50;
    case (clock_mode)
      RUNNING:      clk = clk === 1'b1 ? 1'b0 : 1'b1;
      STOPPED_LOW:  clk = 1'b0;
      STOPPED_HIGH: clk = 1'b1;
      default:      clk = 1'bx;
    endcase
  end

  // Scramble the inputs every 7 ns while asked to
  initial forever begin
    #7;
    case (input_mode)
      ALL_X: begin
        en      = 1'bx;
        range   = 1'bx;
        bias_ok = 1'bx;
      end
      RANDOM: begin
        en      = $random(seed);
        range   = $random(seed);
        bias_ok = $random(seed);
      end
      default: ;
    endcase
  end

  // Count every output that is X or Z
  task automatic check_outputs(input string moment);
    logic [4:0] value;
    string      names [5];
    value = {pd_n, hold, az, rng, ready};
    names = '{"pd_n", "hold", "az", "rng", "ready"};
    checks++;
    for (int i = 0; i < 5; i++) begin
      if (value[4 - i] !== 1'b0 && value[4 - i] !== 1'b1) begin
        unknowns++;
        $display("reset_tb: unknown output %s (%b) at %0.3f ns (%s, %s)", names[i], value[4 - i], $realtime,
                 case_name, moment);
      end
    end
  endtask

  // Check once a cycle for a number of cycles
  task automatic check_cycles(input int cycles, input string moment);
    repeat (cycles) begin
      #100;
      check_outputs(moment);
    end
  endtask

  // Move to 25 ns past a multiple of 100 ns, away from every clock edge
  task automatic to_mid_cycle();
    #(125.0 - $realtime + 100.0 * $floor($realtime / 100.0));
  endtask

  // Scramble the state, reset, release and run a wake with known inputs
  task automatic reset_case(input int clock_during, input int inputs_during, input int hold_ns);
    string clock_name;
    string input_name;
    input_name = inputs_during == ALL_X ? "X" : "random";
    case (clock_during)
      RUNNING:      clock_name = "running";
      STOPPED_LOW:  clock_name = "stopped low";
      STOPPED_HIGH: clock_name = "stopped high";
      default:      clock_name = "stopped at X";
    endcase
    case_name = $sformatf("clock %s, inputs %s during reset", clock_name, input_name);
    $display("reset_tb: %s", case_name);

    // Scramble the flops with the clock running
    clock_mode = RUNNING;
    input_mode = inputs_during;
    #(1000 + 13 * (seed % 7 + 7));

    // Assert rst_n and check at once and after a while
    clock_mode = clock_during;
    rst_n = 1'b0;
    #1;
    check_outputs("1 ns into reset");
    #(hold_ns);
    check_outputs("late in reset");

    // Release with known inputs and the clock running
    input_mode = KNOWN;
    en         = 1'b0;
    range      = $random(seed);
    bias_ok    = 1'b0;
    clock_mode = RUNNING;
    to_mid_cycle();
    rst_n = 1'b1;
    check_outputs("at release");
    check_cycles(5, "after release, en low");

    // Wake and run to ready
    en      = 1'b1;
    bias_ok = 1'b1;
    check_cycles(45, "after release, en high");
    en = 1'b0;
    check_cycles(6, "after release, en dropped");
  endtask

  initial begin
    $display("reset_tb: starting on the mapped netlist");

    // Power up with every input unknown, then run the clock into the unknown state
    #500;
    clock_mode = RUNNING;
    #1000;
    $display("reset_tb: outputs before the first reset: %b%b%b%b%b (pd_n hold az rng ready)", pd_n, hold,
             az, rng, ready);

    // Reset under every clock mode with unknown or random inputs
    for (int clock_during = RUNNING; clock_during <= STOPPED_X; clock_during++) begin
      for (int inputs_during = ALL_X; inputs_during <= RANDOM; inputs_during++) begin
        reset_case(clock_during, inputs_during, 300 + 70 * clock_during);
      end
    end

    // Reset from a known ready state while the inputs go unknown
    case_name = "ready, inputs X at reset";
    $display("reset_tb: %s", case_name);
    en      = 1'b1;
    bias_ok = 1'b1;
    range   = 1'b1;
    #5000;
    $display("reset_tb: outputs before reset: %b%b%b%b%b (pd_n hold az rng ready)", pd_n, hold, az, rng,
             ready);
    input_mode = ALL_X;
    #20;
    rst_n = 1'b0;
    #1;
    check_outputs("1 ns into reset");
    #400;
    check_outputs("late in reset");
    input_mode = KNOWN;
    en         = 1'b0;
    bias_ok    = 1'b0;
    range      = 1'b0;
    to_mid_cycle();
    rst_n = 1'b1;
    check_cycles(5, "after release");

    $display("reset_tb: %0d checks of 5 outputs", checks);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
