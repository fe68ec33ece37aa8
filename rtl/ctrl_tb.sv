`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 50.0;
  localparam int DEAD_CLOCKS = 2;
  localparam int CHANGE_CLOCKS = 40;
  localparam int ENABLE_CLOCKS = 80;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'bx;
  logic [2:0] sel = 'x;
  logic [7:0] ch;
  logic       enable;
  logic       ready;

  int checks = 0;
  int failures = 0;
  int unknowns = 0;
  bit checking = 1'b0;

  ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s (ch=%b enable=%b ready=%b)", $realtime, what, ch, enable, ready);
    end
  endtask

  // reference model
  // It follows the specified behaviour edge by edge: release two edges after rst_n and en are both
  // high, enable on the next edge, channel after two dead clocks, ready 80 clocks after enable and
  // 40 clocks after a later change. A change before the first ready waits the 80 clocks again.
  int         released = 0;
  bit         dropped = 1'b0;
  bit         model_enable = 1'b0;
  bit         model_warm = 1'b0;
  logic [2:0] model_sel = '0;
  int         since_change = 0;

  function automatic int settle_clocks();
    return model_warm ? CHANGE_CLOCKS : ENABLE_CLOCKS;
  endfunction

  always @(negedge en or negedge rst_n) begin
    dropped = 1'b1;
    model_enable = 1'b0;
    model_warm = 1'b0;
    since_change = 0;
  end

  always @(posedge clk) begin
    bit high;
    bit was_dropped;
    high = en === 1'b1 && rst_n === 1'b1;
    was_dropped = dropped;
    dropped = 1'b0;
    if (was_dropped || !high || released < 2) begin
      model_enable = 1'b0;
      model_warm = 1'b0;
      since_change = 0;
    end else if (!model_enable || sel !== model_sel) begin
      model_enable = 1'b1;
      model_sel = sel;
      since_change = 0;
    end else if (since_change < settle_clocks()) begin
      since_change++;
      if (since_change == settle_clocks()) model_warm = 1'b1;
    end
    released = !high ? 0 : was_dropped ? 1 : released + 1;
  end

  function automatic bit active();
    return en === 1'b1 && rst_n === 1'b1;
  endfunction

  function automatic logic [7:0] expected_ch();
    if (!active() || !model_enable || since_change < DEAD_CLOCKS) return 8'b0;
    return 8'b1 << model_sel;
  endfunction

  function automatic logic expected_ready();
    return active() && model_enable && since_change >= settle_clocks();
  endfunction

  always @(negedge clk) begin
    if (checking) begin
      if ((^{ch, enable, ready}) === 1'bx) begin
        unknowns++;
        $display("UNKNOWN at %t: ch=%b enable=%b ready=%b", $realtime, ch, enable, ready);
      end
      check(enable === (active() && model_enable), "enable differs from reference");
      check(ch === expected_ch(), "channel differs from reference");
      check(ready === expected_ready(), "ready differs from reference");
    end
  end

  // break before make
  // Every change of ch is checked, so a glitch between clock edges is seen too.
  realtime off_since = 0;

  always @(ch) begin
    if (checking) begin
      check($countones(ch) <= 1, "more than one channel on");
      if (ch == 0) off_since = $realtime;
      else check($realtime - off_since > DEAD_CLOCKS * PERIOD - 1.0, "channel on without two dead clocks");
    end
  end

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  endtask

  // A wait that never ends counts as a failure.
  initial begin
    #(2_000_000);
    check(1'b0, "bench timed out");
    report();
  end

  task automatic wait_clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // timed channel change, from the sel edge at the pin
  task automatic measure_switch(input logic [2:0] target);
    realtime changed_at, off_at, on_at, ready_at;
    @(negedge clk);
    sel = target;
    changed_at = $realtime;
    wait (ch == 0);
    off_at = $realtime;
    wait (ch != 0);
    on_at = $realtime;
    check(ch == 8'b1 << target, "wrong channel after dead time");
    wait (ready);
    ready_at = $realtime;
    check(off_at - changed_at < PERIOD, "old channel not off at the first edge");
    check(on_at - changed_at > (DEAD_CLOCKS + 0.4) * PERIOD && on_at - changed_at < (DEAD_CLOCKS + 0.6) * PERIOD,
          "channel not on two clocks after the change");
    check(ready_at - changed_at >= 2000.0 && ready_at - changed_at < (CHANGE_CLOCKS + 0.6) * PERIOD,
          "ready not 2 us after the change");
    $display("sel %0d: channel off %0.1f ns, on %0.1f ns, ready %0.1f ns after the sel edge", target,
             off_at - changed_at, on_at - changed_at, ready_at - changed_at);
  endtask

  initial begin
    int seed;
    int hold;
    realtime rose_at, enabled_at, changed_at;

    $timeformat(-9, 1, " ns", 0);

    // reset with every input unknown
    #3;
    rst_n = 1'b0;
    checking = 1'b1;
    #1;
    check(ch === 8'b0 && enable === 1'b0 && ready === 1'b0, "outputs not cleared at once by reset");
    wait_clocks(3);
    en = 1'b0;
    sel = 3'd0;
    wait_clocks(2);
    rst_n = 1'b1;
    wait_clocks(10);
    check(ch == 0 && !enable && !ready, "on after reset with en low");

    // enable on channel 3
    sel = 3'd3;
    en = 1'b1;
    rose_at = $realtime;
    wait (enable);
    enabled_at = $realtime;
    check(enabled_at - rose_at > 2.4 * PERIOD && enabled_at - rose_at < 2.6 * PERIOD, "enable not on the third edge after en");
    check(ch == 0, "channel on together with enable");
    wait (ready);
    check(ch == 8'b0000_1000, "ready without channel 3");
    check($realtime - enabled_at > ENABLE_CLOCKS * PERIOD - 1.0 && $realtime - enabled_at < ENABLE_CLOCKS * PERIOD + 1.0,
          "ready not 80 clocks after enable");
    check($realtime - rose_at >= 4000.0, "ready less than 4 us after en");
    $display("enable: enable %0.1f ns, ready %0.1f ns after the en edge", enabled_at - rose_at, $realtime - rose_at);

    // settled channel changes
    measure_switch(3'd5);
    measure_switch(3'd0);
    measure_switch(3'd7);
    measure_switch(3'd6);

    // change again inside the dead time
    @(negedge clk);
    sel = 3'd1;
    wait_clocks(1);
    sel = 3'd2;
    wait_clocks(1);
    check(ch == 0, "channel on inside the dead time");
    wait_clocks(2);
    check(ch == 8'b0000_0100, "last selection not taken after the dead time");

    // change during the settling count
    wait_clocks(20);
    check(!ready, "ready early");
    sel = 3'd4;
    wait (ready);

    // en low clears without a clock edge
    @(posedge clk);
    #10;
    en = 1'b0;
    #1;
    check(ch == 0 && !enable && !ready, "not off at once when en fell");
    wait_clocks(5);
    en = 1'b1;
    wait (ready);
    check(ch == 8'b0001_0000, "channel 4 not back after en");

    // change before the first ready after enable
    en = 1'b0;
    wait_clocks(3);
    en = 1'b1;
    wait_clocks(30);
    check(enable && !ready, "not waiting for ready after enable");
    sel = 3'd6;
    changed_at = $realtime;
    wait (ch == 8'b0100_0000);
    wait (ready);
    check($realtime - changed_at >= 4000.0 && $realtime - changed_at < (ENABLE_CLOCKS + 0.6) * PERIOD,
          "ready not 4 us after a change made before the first ready");
    $display("change before ready: ready %0.1f ns after the sel edge", $realtime - changed_at);
    measure_switch(3'd4);

    // en glitch between two edges
    @(posedge clk);
    #12;
    en = 1'b0;
    #5;
    en = 1'b1;
    check(ch == 0 && !enable, "en glitch not seen");
    wait (ready);

    // reset while running with en high
    @(posedge clk);
    #7;
    rst_n = 1'b0;
    #1;
    check(ch == 0 && !enable && !ready, "not off at once when rst_n fell");
    wait_clocks(3);
    #13;
    rst_n = 1'b1;
    wait (ready);
    check(ch == 8'b0001_0000, "channel 4 not back after reset");

    // random selections and en pulses, fixed seed
    seed = 20;
    repeat (400) begin
      hold = $urandom(seed) % 60;
      if (hold < 4) begin
        @(posedge clk);
        #(5 + $urandom(seed) % 40);
        en = ~en;
      end else begin
        @(negedge clk);
        sel = 3'($urandom(seed));
      end
      wait_clocks(1 + hold);
    end

    checking = 1'b0;
    report();
  end

endmodule
