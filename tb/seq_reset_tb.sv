`timescale 1ns / 10fs

module seq_reset_tb;

  localparam realtime PERIOD = 31.25;
  localparam int PRINT_LIMIT = 20;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic pd = 1'bx;
  logic mode = 1'bz;
  logic ready_in = 1'bx;
  logic bias_en, pre, tx_on, rx_on, ready;

  bit clock_run = 0;

  int unknowns = 0;
  int samples = 0;
  int setup_misses = 0;
  bit checking = 0;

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

  always begin
    #(PERIOD / 2);
    if (clock_run)
      clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // output check
  task automatic sample(input string where);
    logic [4:0] seen;
    int count;
    seen = {ready, rx_on, tx_on, pre, bias_en};
    count = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (seen[bit_index] !== 1'b0 && seen[bit_index] !== 1'b1)
        count++;
    samples++;
    if (count > 0) begin
      if (unknowns < PRINT_LIMIT)
        $display("UNKNOWN at %0.3f ns (%s): ready rx_on tx_on pre bias_en %b", $realtime, where, seen);
      unknowns += count;
    end
  endtask

  // samples at an eighth of a period off every clock edge
  initial begin
    #(PERIOD / 8);
    forever begin
      if (checking)
        sample("running");
      #(PERIOD / 4);
    end
  end

  // from the reset edge on
  always @(negedge rst_n) begin
    checking = 1;
    #0.001;
    sample("1 ps after the reset edge");
  end

  task automatic cycles(input int count);
    repeat (count) #(PERIOD);
  endtask

  task automatic expect_setup(input bit condition, input string what);
    if (!condition) begin
      setup_misses++;
      $display("SETUP MISS at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic unknown_inputs();
    pd = 1'bx;
    mode = 1'bz;
    ready_in = 1'bx;
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #0.001;
    unknown_inputs();
  endtask

  // inputs defined for two cycles before release, off the clock edges
  task automatic release_reset(input logic new_pd, input logic new_mode);
    pd = new_pd;
    mode = new_mode;
    ready_in = 1'b0;
    cycles(2);
    if (clock_run)
      @(negedge clk);
    #(PERIOD / 3);
    rst_n = 1'b1;
  endtask

  task automatic wake(input logic new_mode, input logic new_ready);
    mode = new_mode;
    ready_in = new_ready;
    pd = 1'b0;
  endtask

  task automatic reach_state(input int target);
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    release_reset(1'b1, 1'b1);
    cycles(6);
    case (target)
      0: expect_setup(!bias_en, "OFF");
      1: begin
        wake(1'b1, 1'b0);
        cycles(20);
        expect_setup(pre === 1'b1, "PRECHARGE");
      end
      2: begin
        wake(1'b1, 1'b0);
        cycles(90);
        expect_setup(bias_en === 1'b1 && pre === 1'b0 && tx_on === 1'b0, "WAKE");
      end
      3: begin
        wake(1'b1, 1'b1);
        cycles(110);
        expect_setup(ready === 1'b1, "ON with READY");
      end
      4: begin
        wake(1'b1, 1'b1);
        cycles(110);
        mode = 1'b0;
        cycles(5);
        expect_setup(bias_en === 1'b1 && tx_on === 1'b0 && rx_on === 1'b0, "BREAK");
      end
      5: begin
        wake(1'b1, 1'b1);
        cycles(110);
        pd = 1'b1;
        cycles(5);
        expect_setup(bias_en === 1'b1 && tx_on === 1'b0, "DOWN");
      end
      default: begin
        wake(1'b1, 1'b0);
        cycles(2200);
        expect_setup(bias_en === 1'b0 && pre === 1'b0, "FAIL");
      end
    endcase
  endtask

  initial begin
    $display("seq reset test");

    // power-up: clock, reset and inputs all unknown
    cycles(2);
    clk = 1'b0;
    clock_run = 1;
    cycles(2);
    #(PERIOD / 3);
    rst_n = 1'b0;
    cycles(4);
    release_reset(1'b1, 1'b1);
    cycles(20);
    wake(1'b1, 1'b1);
    cycles(150);
    expect_setup(ready === 1'b1 && tx_on === 1'b1, "READY in TX after power-up");

    // reset in every state, with the inputs unknown while it is low
    for (int target = 0; target < 7; target++) begin
      reach_state(target);
      @(posedge clk);
      #(PERIOD / 4);
      assert_reset();
      cycles(3);
      release_reset(target % 2, target / 2 % 2);
      cycles(10);
      wake(!mode, 1'b1);
      cycles(120);
      expect_setup(ready === 1'b1, $sformatf("READY after the reset in state %0d", target));
    end

    // reset with the clock stopped low, then with it unknown
    reach_state(3);
    @(negedge clk);
    clock_run = 0;
    cycles(3);
    assert_reset();
    cycles(2);
    clk = 1'bx;
    cycles(2);
    clk = 1'b0;
    release_reset(1'b0, 1'b0);
    ready_in = 1'b1;
    cycles(2);
    clock_run = 1;
    cycles(120);
    expect_setup(ready === 1'b1 && rx_on === 1'b1, "READY in RX after a reset without clock");

    // reset with the clock stopped high
    @(posedge clk);
    clock_run = 0;
    cycles(3);
    assert_reset();
    cycles(3);
    release_reset(1'b1, 1'b1);
    cycles(2);
    clock_run = 1;
    cycles(20);
    wake(1'b1, 1'b1);
    cycles(120);
    expect_setup(ready === 1'b1 && tx_on === 1'b1, "READY in TX after a reset with the clock high");

    // release in the instant of a clock edge, pd low
    @(posedge clk);
    #(PERIOD / 4);
    assert_reset();
    cycles(2);
    pd = 1'b0;
    mode = 1'b0;
    ready_in = 1'b1;
    @(posedge clk);
    rst_n = 1'b1;
    cycles(120);
    expect_setup(ready === 1'b1 && rx_on === 1'b1, "READY after a release at a clock edge");

    $display("%0d samples from the first reset edge on", samples);
    if (setup_misses > 0)
      $display("reset test incomplete: %0d setup misses", setup_misses);
    else
      $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #5ms;
    $display("reset test incomplete: watchdog");
    $finish;
  end

endmodule
