`timescale 1ns / 1ps

module seq_tb;

  localparam realtime PERIOD = 31.25;
  localparam realtime TOL    = 0.01;

  localparam int BIAS = 0;
  localparam int PRE  = 1;
  localparam int TX   = 2;
  localparam int RX   = 3;
  localparam int RDY  = 4;

  logic clk = 1'b0;
  logic rst_n;
  logic pd = 1'b1;
  logic mode = 1'b0;
  logic ready_in = 1'b0;
  logic bias_en, pre, tx_on, rx_on, ready;

  int failures = 0;
  int gclk_edges = 0;
  int latch_clock_edges = 0;
  int partial_edges = 0;

  realtime pre_rise = 0, pre_fall = 0, bias_fall = 0;
  realtime tx_rise = 0, tx_fall = -1.0e9, rx_rise = 0, rx_fall = -1.0e9;
  realtime throw_rise = 0, ready_rise = 0;

  seq dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .pd       (pd),
    .mode     (mode),
    .ready_in (ready_in),
    .bias_en  (bias_en),
    .pre      (pre),
    .tx_on    (tx_on),
    .rx_on    (rx_on),
    .ready    (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge dut.gclk) gclk_edges++;
  always @(dut.clock_gate.clk_latch) latch_clock_edges++;

  // partial gclk edges: a rising edge that clk did not make, or one after a
  // shortened low phase; only the synchroniser stages may move on it
  realtime gclk_fall = -PERIOD;
  always @(negedge dut.gclk) gclk_fall = $realtime;

  always @(posedge dut.gclk) begin
    logic [31:0] held;
    if (clk !== 1'b1 || $realtime - gclk_fall < PERIOD / 2 - TOL) begin
      partial_edges++;
      held = {dut.state, dut.count, dut.streak, bias_en, pre, tx_on, rx_on, dut.settled};
      #0.01;
      check(held === {dut.state, dut.count, dut.streak, bias_en, pre, tx_on, rx_on, dut.settled},
            "a partial gclk edge moved more than the synchronisers");
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s (state %0d)", $realtime, what, dut.state);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition)
      fail(what);
  endtask

  function automatic bit near(input realtime value, input realtime expected);
    return (value > expected - TOL) && (value < expected + TOL);
  endfunction

  function automatic logic probe(input int which);
    case (which)
      BIAS:    return bias_en;
      PRE:     return pre;
      TX:      return tx_on;
      RX:      return rx_on;
      default: return ready;
    endcase
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_level(input int which, input logic level, input int limit, input string what);
    int waited = 0;
    while (probe(which) !== level && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (probe(which) !== level)
      fail({"timed out waiting for ", what});
  endtask

  task automatic expect_outputs(input logic [4:0] expected, input string what);
    check({ready, rx_on, tx_on, pre, bias_en} === expected, what);
  endtask

  task automatic expect_clock_stopped(input int count, input string what);
    int start_edges;
    cycles(2);
    start_edges = gclk_edges;
    cycles(count);
    check(gclk_edges == start_edges, {"gated clock still running: ", what});
  endtask

  task automatic expect_latch_clock_stopped(input int count, input string what);
    int start_edges;
    cycles(2);
    start_edges = latch_clock_edges;
    cycles(count);
    check(latch_clock_edges == start_edges, {"clock-gate latch still clocked: ", what});
  endtask

  // edge times
  always @(posedge pre) pre_rise = $realtime;
  always @(negedge pre) pre_fall = $realtime;
  always @(negedge bias_en) bias_fall = $realtime;
  always @(posedge ready) ready_rise = $realtime;

  // dead time between the throws
  always @(posedge tx_on) begin
    check($realtime - rx_fall > 16 * PERIOD - TOL, "tx_on rose less than 16 cycles after rx_on fell");
    tx_rise = $realtime;
    throw_rise = $realtime;
  end

  always @(posedge rx_on) begin
    check($realtime - tx_fall > 16 * PERIOD - TOL, "rx_on rose less than 16 cycles after tx_on fell");
    rx_rise = $realtime;
    throw_rise = $realtime;
  end

  always @(negedge tx_on) tx_fall = $realtime;
  always @(negedge rx_on) rx_fall = $realtime;

  // output invariants
  always @(posedge ready) begin
    check(tx_on ^ rx_on, "ready rose with no throw applied");
    check($realtime - throw_rise > 16 * PERIOD - TOL, "ready rose less than 16 cycles after the throw");
  end

  always @(mode, pd, tx_on, rx_on, pre, bias_en, ready) begin
    #0.001;
    check(!(tx_on && rx_on), "both throws on");
    check(!((tx_on || rx_on || pre) && !bias_en), "throw or precharge on without bias");
    check(!(pre && (tx_on || rx_on)), "throw on during precharge");
    check(!(ready && (pd || mode != tx_on || !(tx_on ^ rx_on))), "ready high while the request differs");
  end

  always @(posedge clk)
    if (rst_n)
      check((^{bias_en, pre, tx_on, rx_on, ready}) !== 1'bx, "unknown output");

  // stimulus helpers
  task automatic reset_pulse();
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #0.01;
    expect_outputs(5'b00000, "outputs not cleared at once by rst_n");
    check(dut.state == dut.OFF, "rst_n did not force OFF");
    cycles(2);
    #(PERIOD / 3);
    rst_n = 1'b1;
  endtask

  task automatic restart(input logic new_mode, input logic new_ready);
    pd = 1'b1;
    ready_in = 1'b0;
    reset_pulse();
    cycles(4);
    expect_outputs(5'b00000, "outputs after reset with PD high");
    mode = new_mode;
    ready_in = new_ready;
    pd = 1'b0;
  endtask

  task automatic through_precharge();
    wait_level(PRE, 1'b1, 6, "precharge");
    wait_level(PRE, 1'b0, 70, "end of precharge");
  endtask

  task automatic wake_to(input logic new_mode);
    restart(new_mode, 1'b1);
    wait_level(RDY, 1'b1, 200, "ready after wake");
  endtask

  task automatic reach_state(input int target);
    case (target)
      0: restart(1'b1, 1'b0);
      1: begin restart(1'b1, 1'b0); wait_level(PRE, 1'b1, 10, "precharge"); cycles(10); end
      2: begin restart(1'b1, 1'b0); through_precharge(); cycles(10); end
      3: wake_to(1'b1);
      4: begin wake_to(1'b1); mode = 1'b0; wait_level(TX, 1'b0, 10, "break"); cycles(3); end
      5: begin wake_to(1'b1); pd = 1'b1; wait_level(TX, 1'b0, 10, "down"); cycles(3); end
      default: begin
        restart(1'b1, 1'b0);
        through_precharge();
        wait_level(BIAS, 1'b0, 2100, "fail");
        cycles(3);
      end
    endcase
  endtask

  initial begin
    rst_n = 1'b0;
    $display("seq directed test");
    cycles(3);
    rst_n = 1'b1;
    cycles(2);

    // normal wake to TX
    restart(1'b1, 1'b1);
    through_precharge();
    check(near(pre_fall - pre_rise, 64 * PERIOD), "precharge is not 64 cycles");
    wait_level(TX, 1'b1, 10, "tx_on");
    check(near(tx_rise - pre_fall, 4 * PERIOD), "ready_in not qualified on 4 cycles");
    wait_level(RDY, 1'b1, 20, "ready");
    check(near(ready_rise - tx_rise, 16 * PERIOD), "ready not 16 cycles after tx_on");
    expect_outputs(5'b10101, "outputs in ON with TX");
    expect_clock_stopped(20, "ON settled");

    // mode change in ON
    #(PERIOD / 5);
    mode = 1'b0;
    #0.001;
    check(!ready, "ready did not fall at once on MODE");
    wait_level(TX, 1'b0, 4, "tx_on off on MODE");
    wait_level(RX, 1'b1, 20, "rx_on");
    check(near(rx_rise - tx_fall, 16 * PERIOD), "break is not 16 cycles");
    wait_level(RDY, 1'b1, 20, "ready in RX");
    expect_outputs(5'b11001, "outputs in ON with RX");
    expect_clock_stopped(20, "ON settled in RX");

    // PD in ON, through DOWN to OFF
    #(PERIOD / 5);
    pd = 1'b1;
    #0.001;
    check(!ready, "ready did not fall at once on PD");
    wait_level(RX, 1'b0, 4, "rx_on off on PD");
    wait_level(BIAS, 1'b0, 20, "bias off after DOWN");
    check(near(bias_fall - rx_fall, 16 * PERIOD), "down is not 16 cycles");
    expect_outputs(5'b00000, "outputs in OFF");
    expect_clock_stopped(20, "OFF");
    expect_latch_clock_stopped(20, "OFF");

    // wake again from OFF without reset
    pd = 1'b0;
    wait_level(RDY, 1'b1, 200, "ready after second wake");
    expect_outputs(5'b11001, "second wake keeps RX");

    // PD during PRECHARGE
    restart(1'b1, 1'b1);
    wait_level(PRE, 1'b1, 10, "precharge");
    cycles(20);
    pd = 1'b1;
    wait_level(BIAS, 1'b0, 4, "bias off on PD in precharge");
    expect_outputs(5'b00000, "outputs after PD in precharge");
    expect_clock_stopped(80, "OFF after PD in precharge");
    expect_latch_clock_stopped(20, "OFF after PD in precharge");

    // PD during WAKE
    restart(1'b1, 1'b0);
    through_precharge();
    cycles(100);
    pd = 1'b1;
    wait_level(BIAS, 1'b0, 4, "bias off on PD in wake");
    ready_in = 1'b1;
    cycles(40);
    expect_outputs(5'b00000, "outputs after PD in wake");

    // ready never comes, PD leaves FAIL
    restart(1'b1, 1'b0);
    through_precharge();
    wait_level(BIAS, 1'b0, 2100, "timeout to FAIL");
    check(near(bias_fall - pre_fall, 2048 * PERIOD), "wake timeout is not 2048 cycles");
    expect_clock_stopped(100, "FAIL");
    expect_outputs(5'b00000, "outputs in FAIL");
    pd = 1'b1;
    cycles(10);
    expect_outputs(5'b00000, "outputs after PD in FAIL");
    pd = 1'b0;
    wait_level(PRE, 1'b1, 5, "precharge after leaving FAIL by PD");

    // ready never comes, RST_N leaves FAIL
    through_precharge();
    wait_level(BIAS, 1'b0, 2100, "second timeout to FAIL");
    ready_in = 1'b1;
    cycles(20);
    expect_outputs(5'b00000, "FAIL ignores a late ready_in");
    reset_pulse();
    wait_level(PRE, 1'b1, 5, "precharge after leaving FAIL by RST_N");
    wait_level(RDY, 1'b1, 100, "ready after FAIL and reset");

    // one-cycle and three-cycle ready_in pulses in WAKE
    restart(1'b1, 1'b0);
    through_precharge();
    cycles(10);
    ready_in = 1'b1;
    cycles(1);
    ready_in = 1'b0;
    cycles(20);
    expect_outputs(5'b00001, "one-cycle ready_in pulse counted");
    ready_in = 1'b1;
    cycles(3);
    ready_in = 1'b0;
    cycles(20);
    expect_outputs(5'b00001, "three-cycle ready_in pulse counted");
    ready_in = 1'b1;
    wait_level(TX, 1'b1, 7, "tx_on after steady ready_in");

    // MODE toggling in WAKE
    restart(1'b1, 1'b0);
    through_precharge();
    repeat (5) begin
      cycles(7);
      mode = ~mode;
    end
    cycles(3);
    ready_in = 1'b1;
    repeat (3) begin
      mode = ~mode;
      cycles(1);
    end
    wait_level(RDY, 1'b1, 60, "ready after MODE toggling in wake");
    expect_outputs({1'b1, !mode, mode, 2'b01}, "applied mode after toggling in wake");

    // MODE toggling in BREAK, ending in the other mode
    wake_to(1'b1);
    mode = 1'b0;
    wait_level(TX, 1'b0, 4, "break");
    cycles(5);
    mode = 1'b1;
    cycles(3);
    mode = 1'b0;
    wait_level(RX, 1'b1, 40, "rx_on after toggling in break");
    check(rx_rise - tx_fall > 16 * PERIOD - TOL, "break cut short by toggling");
    wait_level(RDY, 1'b1, 40, "ready after toggling in break");
    expect_outputs(5'b11001, "RX after toggling in break");

    // MODE toggling in BREAK, ending in the first mode
    wake_to(1'b1);
    mode = 1'b0;
    wait_level(TX, 1'b0, 4, "break");
    cycles(2);
    mode = 1'b1;
    wait_level(TX, 1'b1, 40, "tx_on back after break");
    check(tx_rise - tx_fall > 16 * PERIOD - TOL, "break cut short on return to TX");
    wait_level(RDY, 1'b1, 40, "ready back in TX");
    expect_outputs(5'b10101, "TX after returning in break");

    // PD during BREAK
    wake_to(1'b1);
    mode = 1'b0;
    wait_level(TX, 1'b0, 4, "break");
    cycles(5);
    pd = 1'b1;
    wait_level(BIAS, 1'b0, 25, "bias off after PD in break");
    expect_outputs(5'b00000, "outputs after PD in break");
    check(rx_rise < tx_fall, "rx_on rose after PD in break");

    // MODE changing in the same instant as a clock edge
    for (int variant = 0; variant < 4; variant++) begin
      wake_to(1'b1);
      expect_clock_stopped(10, "ON before the late MODE");
      @(posedge clk);
      case (variant)
        0: mode = 1'b0;
        1: mode <= 1'b0;
        2: begin #(PERIOD - 0.001); mode = 1'b0; end
        default: begin #0.001; mode = 1'b0; end
      endcase
      wait_level(TX, 1'b0, 5, "tx_on off on a late MODE");
      wait_level(RX, 1'b1, 25, "rx_on after a late MODE");
      check(near(rx_rise - tx_fall, 16 * PERIOD), $sformatf("late MODE variant %0d: break is not 16 cycles", variant));
    end

    // PD changing in the same instant as a clock edge
    wake_to(1'b1);
    @(posedge clk);
    pd = 1'b1;
    wait_level(TX, 1'b0, 5, "tx_on off on a late PD");
    wait_level(BIAS, 1'b0, 20, "bias off after a late PD");
    check(near(bias_fall - tx_fall, 16 * PERIOD), "down is not 16 cycles after a late PD");

    // PD falling at several clock phases in a settled OFF
    for (int phase = 0; phase < 10; phase++) begin
      realtime fall;
      int start_partial;
      pd = 1'b1;
      wait_level(BIAS, 1'b0, 30, "OFF before a PD fall");
      expect_latch_clock_stopped(10, $sformatf("OFF before the PD fall at phase %0d", phase));
      start_partial = partial_edges;
      @(posedge clk);
      case (phase)
        0: pd = 1'b0;
        1: pd <= 1'b0;
        2: begin #0.001; pd = 1'b0; end
        3: begin #(PERIOD / 4); pd = 1'b0; end
        4: begin #(PERIOD / 2 - 0.001); pd = 1'b0; end
        5: begin @(negedge clk); pd = 1'b0; end
        6: begin @(negedge clk); pd <= 1'b0; end
        7: begin #(PERIOD / 2 + 0.001); pd = 1'b0; end
        8: begin #(3 * PERIOD / 4); pd = 1'b0; end
        default: begin #(PERIOD - 0.001); pd = 1'b0; end
      endcase
      fall = $realtime;
      wait_level(PRE, 1'b1, 5, "precharge after a PD fall");
      check(pre_rise - fall > 2 * PERIOD - TOL && pre_rise - fall < 3 * PERIOD + TOL,
            $sformatf("PD fall at phase %0d: precharge after %0.3f ns", phase, pre_rise - fall));
      check(partial_edges - start_partial <= 1,
            $sformatf("PD fall at phase %0d: more than one partial gclk edge", phase));
      cycles(10);
      expect_outputs(5'b00011, $sformatf("precharge after the PD fall at phase %0d", phase));
    end

    // PD low for less than a cycle in a settled OFF, at several phases
    for (int phase = 0; phase < 8; phase++) begin
      pd = 1'b1;
      wait_level(BIAS, 1'b0, 30, "OFF before a PD pulse");
      expect_latch_clock_stopped(10, "OFF before a PD pulse");
      @(posedge clk);
      #(phase * PERIOD / 8);
      pd = 1'b0;
      #(PERIOD / 3);
      pd = 1'b1;
      cycles(12);
      expect_outputs(5'b00000, $sformatf("outputs after the PD pulse at phase %0d", phase));
      check(dut.state == dut.OFF, $sformatf("PD pulse at phase %0d: OFF not regained", phase));
      expect_latch_clock_stopped(10, $sformatf("OFF after the PD pulse at phase %0d", phase));
    end
    pd = 1'b0;
    wait_level(PRE, 1'b1, 5, "precharge after the PD pulses");

    // reset in every state
    for (int target = 0; target < 7; target++) begin
      reach_state(target);
      check(dut.state == target, $sformatf("state %0d not reached before reset", target));
      reset_pulse();
      pd = 1'b1;
      cycles(4);
      expect_outputs(5'b00000, $sformatf("outputs after reset in state %0d", target));
      pd = 1'b0;
      ready_in = 1'b1;
      wait_level(RDY, 1'b1, 120, $sformatf("wake after reset in state %0d", target));
    end

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    fail("watchdog");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
