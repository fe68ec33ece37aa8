`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int ENABLE_CLOCKS = 80;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'bx;
  logic [2:0] sel = 'x;
  logic [7:0] ch;
  logic       enable;
  logic       ready;

  int resets = 0;
  int samples = 0;
  int failures = 0;
  int unknowns = 0;

  ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string state, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %t in %s: %s (ch=%b enable=%b ready=%b)", $realtime, state, what, ch, enable, ready);
    end
  endtask

  // every output bit that is neither 0 nor 1 counts once a sample
  task automatic sample(input string state, input string when);
    logic [9:0] outputs;
    int bad;
    outputs = {ready, enable, ch};
    bad = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++) bad += (^outputs[bit_index]) === 1'bx;
    samples++;
    if (bad) begin
      unknowns += bad;
      $display("UNKNOWN at %t in %s %s: ch=%b enable=%b ready=%b", $realtime, state, when, ch, enable, ready);
    end
  endtask

  task automatic expect_off(input string state, input string when);
    sample(state, when);
    check(ch === 8'b0 && enable === 1'b0 && ready === 1'b0, state, {"outputs not off ", when});
  endtask

  // rst_n falls now, between edges, and rises release_at ns after a rising edge three clocks later
  task automatic reset_now(input string state, input real release_at);
    resets++;
    rst_n = 1'b0;
    #0.1;
    expect_off(state, "at once");
    repeat (3) begin
      @(negedge clk);
      expect_off(state, "while held");
    end
    @(posedge clk);
    #(release_at);
    rst_n = 1'b1;
    #0.1;
    expect_off(state, "at the release");

    // the release passes two register stages before enable may rise
    repeat (2) begin
      @(posedge clk);
      #1;
      expect_off(state, "before the synchronised release");
    end
    @(posedge clk);
    #1;
    sample(state, "at the synchronised release");
    check(enable === (en === 1'b1) && ch === 8'b0 && ready === 1'b0, state, "enable not on the third edge after the release");

    // known on every clock until ready, and ready in time
    repeat (ENABLE_CLOCKS + 2) begin
      @(negedge clk);
      sample(state, "after the release");
    end
    if (en === 1'b1) check(ready === 1'b1 && ch === 8'b1 << sel, state, "not ready on the selected channel after the release");
  endtask

  task automatic report();
    $display("resets = %0d", resets);
    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  endtask

  // places time offset ns after the next rising edge
  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic reset_in_every_state(input real assert_at, input real release_at, input logic [2:0] first,
                                      input logic [2:0] second);
    string state;

    // idle, en low
    en = 1'b0;
    sel = first;
    wait_clocks(4);
    after_edge(assert_at);
    state = "idle";
    check(ch === 8'b0 && enable === 1'b0 && ready === 1'b0, state, "state not reached");
    reset_now(state, release_at);

    // one edge into the release synchroniser after en rises
    en = 1'b0;
    wait_clocks(2);
    @(negedge clk);
    en = 1'b1;
    after_edge(assert_at);
    state = "release synchroniser";
    check(enable === 1'b0, state, "state not reached");
    reset_now(state, release_at);

    // dead clocks after enable
    en = 1'b0;
    wait_clocks(2);
    en = 1'b1;
    @(posedge enable);
    #(assert_at);
    state = "dead clocks after enable";
    check(enable === 1'b1 && ch === 8'b0, state, "state not reached");
    reset_now(state, release_at);

    // counting after enable
    en = 1'b0;
    wait_clocks(2);
    en = 1'b1;
    wait (ch !== 8'b0);
    wait_clocks(30);
    after_edge(assert_at);
    state = "counting after enable";
    check(enable === 1'b1 && ch === 8'b1 << sel && ready === 1'b0, state, "state not reached");
    reset_now(state, release_at);

    // ready, reached again by the release above
    after_edge(assert_at);
    state = "ready";
    check(ready === 1'b1, state, "state not reached");
    reset_now(state, release_at);

    // dead clocks after a channel change
    @(negedge clk);
    sel = second;
    after_edge(assert_at);
    state = "dead clocks after a change";
    check(enable === 1'b1 && ch === 8'b0 && ready === 1'b0, state, "state not reached");
    reset_now(state, release_at);

    // counting after a channel change
    @(negedge clk);
    sel = first;
    wait (ch !== 8'b0);
    wait_clocks(10);
    after_edge(assert_at);
    state = "counting after a change";
    check(enable === 1'b1 && ch === 8'b1 << first && ready === 1'b0, state, "state not reached");
    reset_now(state, release_at);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up with every register and input unknown
    #3;
    rst_n = 1'b0;
    #0.1;
    expect_off("power-up", "at once");
    en = 1'b1;
    sel = 3'd2;
    after_edge(20.0);
    reset_now("power-up", 20.0);

    // assertion and release early, midway and late in the clock period
    reset_in_every_state(0.5, 49.0, 3'd5, 3'd1);
    reset_in_every_state(24.0, 0.5, 3'd0, 3'd7);
    reset_in_every_state(49.0, 26.0, 3'd6, 3'd3);

    report();
  end

  // a wait that never ends counts as a failure
  initial begin
    #(5_000_000);
    check(1'b0, "bench", "timed out");
    report();
  end

endmodule
