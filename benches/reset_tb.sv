`timescale 1ns / 1ps

module reset_tb;

  localparam int COMBINATIONS = 243;       // clk, ready, up, dn and clamp, each 0, 1 or x
  localparam int RUNS = 2 * COMBINATIONS;  // from power-up, then from a running controller
  localparam int OUTPUTS = 19;

  localparam time RUNNING_RESET = 100;     // the running controllers are reset and released first
  localparam time RUNNING_RELEASE = 1_200;
  localparam time RESET_START = 40_300;
  localparam time RESET_RELEASE = 43_300;
  localparam time CLOCK_START = 45_200;  // in a low phase of the bench clock, so the switch makes no edge
  localparam time WINDOW_END = 50_400;     // just before the sixth rising edge after CLOCK_START
  localparam time SAMPLE_STEP = 100;

  typedef enum int {BEFORE, IN_RESET, RELEASED, CLOCKED} stage_t;

  stage_t stage = BEFORE;
  logic   bench_clock = 1'b0;
  logic   running_reset_n = 1'bx;

  always #500 bench_clock = ~bench_clock;

  function automatic logic level(int combination, int position);
    case ((combination / (3 ** position)) % 3)
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  // CONTROLLERS UNDER TEST

  logic [3:0]  code  [RUNS];
  logic [14:0] lines [RUNS];

  for (genvar run = 0; run < RUNS; run++) begin : runs
    localparam int COMBINATION = run % COMBINATIONS;
    localparam bit RUNNING = run >= COMBINATIONS;

    logic clk, rst_n, ready, up, dn, clamp;

    // Before reset the power-up runs see every pin unknown and the running ones acquire upward.
    always_comb begin
      case (stage)
        BEFORE: begin
          rst_n = RUNNING ? running_reset_n : 1'bx;
          clk   = RUNNING ? bench_clock : 1'bx;
          ready = RUNNING ? 1'b1 : 1'bx;
          up    = RUNNING ? 1'b1 : 1'bx;
          dn    = RUNNING ? 1'b0 : 1'bx;
          clamp = RUNNING ? 1'b0 : 1'bx;
        end
        default: begin
          rst_n = (stage != IN_RESET);
          clk   = (stage == CLOCKED) ? bench_clock : level(COMBINATION, 0);
          ready = level(COMBINATION, 1);
          up    = level(COMBINATION, 2);
          dn    = level(COMBINATION, 3);
          clamp = level(COMBINATION, 4);
        end
      endcase
    end

    offload_ctrl controller (
      .clk(clk), .rst_n(rst_n), .ready(ready), .up(up), .dn(dn), .clamp(clamp),
      .code(code[run]), .lines(lines[run])
    );
  end

  // SCHEDULE

  initial begin
    #RUNNING_RESET running_reset_n = 1'b0;
    #(RUNNING_RELEASE - RUNNING_RESET) running_reset_n = 1'b1;
    #(RESET_START - RUNNING_RELEASE - 1);
    if ($isunknown(code[COMBINATIONS]) || code[COMBINATIONS] == 0) begin
      $display("error: the running controllers hold code %b before reset", code[COMBINATIONS]);
      $fatal(1);
    end
    #1 stage = IN_RESET;
    #(RESET_RELEASE - RESET_START) stage = RELEASED;
    #(CLOCK_START - RESET_RELEASE) stage = CLOCKED;
  end

  // UNKNOWN OUTPUTS
  // An output bit counts once for each run in which it is unknown at any sample, from 1 ns after
  // reset is asserted until just before the sixth clock edge after release. Up to then the
  // reset and input synchronisers keep every input away from the outputs.

  logic [OUTPUTS-1:0] unknown [RUNS];
  int total;
  int cases;

  initial begin
    foreach (unknown[run]) unknown[run] = '0;
    #(RESET_START + 1);
    while ($time <= WINDOW_END) begin
      for (int run = 0; run < RUNS; run++) begin
        for (int bit_index = 0; bit_index < 4; bit_index++)
          if ($isunknown(code[run][bit_index])) unknown[run][bit_index] = 1'b1;
        for (int bit_index = 0; bit_index < 15; bit_index++)
          if ($isunknown(lines[run][bit_index])) unknown[run][4 + bit_index] = 1'b1;
      end
      #SAMPLE_STEP;
    end

    total = 0;
    cases = 0;
    for (int run = 0; run < RUNS; run++) begin
      if (unknown[run] != 0)
        $display("unknown: %s, clk ready up dn clamp = %b%b%b%b%b, bits %b",
                 run >= COMBINATIONS ? "running" : "power-up",
                 level(run % COMBINATIONS, 0), level(run % COMBINATIONS, 1),
                 level(run % COMBINATIONS, 2), level(run % COMBINATIONS, 3),
                 level(run % COMBINATIONS, 4), unknown[run]);
      total += $countones(unknown[run]);
      cases++;
    end
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
