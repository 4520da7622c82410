// Offload step controller that keeps the servo sink current inside its residual window.
`timescale 1ns / 1ps

module offload_ctrl #(
  parameter int DWELL = 8,                 // clocks between decisions, counted from a line change
  parameter int FLAG_WAIT = 2              // clocks the clamp flag gets to answer a line change
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ready,               // bias references up, low in power-down
  input  logic        up,                  // filtered residual above vhi
  input  logic        dn,                  // filtered residual below vlo
  input  logic        clamp,               // servo clamp holding, sink off
  output logic [3:0]  code,                // offload steps in use
  output logic [14:0] lines                // thermometer lines to the offload units
);

  localparam int DWELL_BITS = $clog2(DWELL + 1);

  // RESET SYNCHRONISER

  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // READY SYNCHRONISER

  // Ready clears the first stage without the clock, so a power-down is caught even if the clock
  // stops as ready falls and runs again only once ready is back. Only the second stage samples
  // that clear, and it has a full period to settle. The first stage loads reset_n, so ready_s
  // still rises two clocks after reset or ready.
  logic ready_caught, ready_s;

  always_ff @(posedge clk or negedge ready) begin
    if (!ready) ready_caught <= 1'b0;
    else        ready_caught <= reset_n;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) ready_s <= 1'b0;
    else          ready_s <= ready_caught;
  end

  // INPUT SYNCHRONISERS

  logic [2:0] sync_first, sync_second;
  logic       up_s, dn_s, clamp_s;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= {up, dn, clamp};
      sync_second <= sync_first;
    end
  end

  assign {up_s, dn_s, clamp_s} = sync_second;

  // STEP COUNT

  logic [3:0]            count;
  logic [DWELL_BITS-1:0] dwell;
  logic [14:0]           target;
  logic                  settled, answered;
  logic                  waking;           // ready low, or back for less than a full dwell

  always_comb begin
    for (int unit = 0; unit < 15; unit++) target[unit] = (count > unit);
  end

  assign settled = (dwell == 0) && (target == lines);

  // A clamp step waits for the flag sampled FLAG_WAIT clocks after the last line change to pass
  // the synchroniser. After a wake it waits for the full dwell instead, because the servo and the
  // residual filter start again from zero and hold the flag and dn for the first microseconds.
  assign answered = waking ? settled
                           : (target == lines) && (dwell <= DWELL_BITS'(DWELL - FLAG_WAIT - 1));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
    end else if (ready_s && clamp_s) begin
      // The sink is off and the residual is below zero, so step down without the dwell. Each step
      // still waits for the flag to answer the last one, because the flag and the synchroniser
      // lag the lines by about four clocks and a step on every clock overshoots by two codes.
      if (answered && count != 0) count <= count - 4'd1;
    end else if (ready_s && settled) begin
      if (up_s && !dn_s && count != 4'd15) count <= count + 4'd1;
      else if (dn_s && !up_s && count != 0) count <= count - 4'd1;
    end
  end

  // LINES AND DWELL

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      lines <= '0;
      code  <= '0;
      dwell <= DWELL_BITS'(DWELL);
    end else begin
      lines <= target;
      code  <= count;
      if (target != lines || !ready_s) dwell <= DWELL_BITS'(DWELL);
      else if (dwell != 0)             dwell <= dwell - 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)        waking <= 1'b1;
    else if (!ready_s)   waking <= 1'b1;
    else if (dwell == 0) waking <= 1'b0;
  end

endmodule
