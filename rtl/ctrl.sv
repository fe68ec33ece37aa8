`timescale 1ns / 1ps

module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] sel,
    output logic [7:0] ch,
    output logic       enable,
    output logic       ready
);

  localparam int DEAD_CLOCKS = 2;
  localparam int CHANGE_CLOCKS = 40;
  localparam int ENABLE_CLOCKS = 80;

  logic       active_n;
  logic [1:0] release_sync;
  logic       running;
  logic [2:0] sel_held;
  logic [6:0] count;
  logic       warm;

  // en low clears like a reset, so every output falls at once without a clock.
  // Both are released through the same two-stage synchroniser.
  assign active_n = rst_n & en;

  always_ff @(posedge clk or negedge active_n) begin
    if (!active_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // channel sequencing
  // count holds the clocks since the last change and stops once ready is set. warm marks the
  // first ready after enable, so a change before it waits the full enable time again.
  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      sel_held <= '0;
      count    <= '0;
      warm     <= 1'b0;
      ch       <= '0;
      enable   <= 1'b0;
      ready    <= 1'b0;
    end else if (!enable || sel != sel_held) begin
      sel_held <= sel;
      count    <= '0;
      ch       <= '0;
      enable   <= 1'b1;
      ready    <= 1'b0;
    end else if (!ready) begin
      count <= count + 1'b1;
      if (count == 7'(DEAD_CLOCKS - 1)) ch <= 8'b1 << sel_held;
      if (count == (warm ? 7'(CHANGE_CLOCKS - 1) : 7'(ENABLE_CLOCKS - 1))) begin
        ready <= 1'b1;
        warm  <= 1'b1;
      end
    end
  end

endmodule
