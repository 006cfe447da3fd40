`timescale 1ns / 10fs

module seq_check_tb;

  parameter int SEED   = 1;
  parameter int CYCLES = 20000;

  localparam realtime PERIOD = 31.25;

  // the model steps a quarter picosecond after each clock edge and the
  // outputs are compared half a picosecond after each event; stimulus moves
  // on a 1 ps grid, so neither instant can coincide with an input change
  localparam realtime STEP_DELAY  = 0.00025;
  localparam realtime CHECK_DELAY = 0.0005;

  localparam logic [2:0] OFF       = 3'd0;
  localparam logic [2:0] PRECHARGE = 3'd1;
  localparam logic [2:0] WAKE      = 3'd2;
  localparam logic [2:0] ON        = 3'd3;
  localparam logic [2:0] BREAK     = 3'd4;
  localparam logic [2:0] DOWN      = 3'd5;
  localparam logic [2:0] FAIL      = 3'd6;
  localparam int STATES = 7;

  // state table
  localparam int PRECHARGE_CYCLES = 64;
  localparam int READY_SAMPLES    = 4;
  localparam int WAKE_TIMEOUT     = 2048;
  localparam int SETTLE_CYCLES    = 16;
  localparam int BREAK_CYCLES     = 16;
  localparam int DOWN_CYCLES      = 16;

  localparam int MAX_BRANCHES = 16;
  localparam int PRINT_LIMIT  = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  logic mode = 1'b0;
  logic ready_in = 1'b0;
  logic bias_en, pre, tx_on, rx_on, ready;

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

  // reference model of the state table
  typedef struct packed {
    logic [2:0]  state;
    logic [2:0]  previous;
    logic [11:0] elapsed;
    logic [2:0]  run;
    logic        applied;
    logic [1:0]  pd_stages;
    logic [1:0]  mode_stages;
    logic [1:0]  ready_stages;
  } model_t;

  function automatic string state_name(input logic [2:0] state);
    case (state)
      OFF:       return "OFF";
      PRECHARGE: return "PRECHARGE";
      WAKE:      return "WAKE";
      ON:        return "ON";
      BREAK:     return "BREAK";
      DOWN:      return "DOWN";
      FAIL:      return "FAIL";
      default:   return "?";
    endcase
  endfunction

  function automatic model_t model_reset();
    model_t model;
    model = '0;
    model.state = OFF;
    model.previous = OFF;
    model.pd_stages = 2'b11;
    return model;
  endfunction

  function automatic model_t enter(input model_t model, input logic [2:0] state);
    model.state = state;
    model.elapsed = '0;
    model.run = '0;
    return model;
  endfunction

  // one clock edge; the state logic sees the second synchroniser stages
  // as they were before the edge
  function automatic model_t model_step(input model_t model, input logic [2:0] sampled);
    model_t next;
    logic pd_synced, mode_synced, ready_synced;

    pd_synced    = model.pd_stages[1];
    mode_synced  = model.mode_stages[1];
    ready_synced = model.ready_stages[1];

    next = model;
    next.previous     = model.state;
    next.pd_stages    = {model.pd_stages[0], sampled[0]};
    next.mode_stages  = {model.mode_stages[0], sampled[1]};
    next.ready_stages = {model.ready_stages[0], sampled[2]};
    next.run = '0;

    case (model.state)
      OFF:
        if (!pd_synced)
          next = enter(next, PRECHARGE);

      PRECHARGE:
        if (pd_synced)
          next = enter(next, OFF);
        else if (model.elapsed + 1 == PRECHARGE_CYCLES)
          next = enter(next, WAKE);
        else
          next.elapsed = model.elapsed + 1;

      WAKE:
        if (pd_synced)
          next = enter(next, OFF);
        else if (ready_synced && model.run + 1 == READY_SAMPLES) begin
          next = enter(next, ON);
          next.applied = mode_synced;
        end else if (model.elapsed + 1 == WAKE_TIMEOUT)
          next = enter(next, FAIL);
        else begin
          next.elapsed = model.elapsed + 1;
          next.run = ready_synced ? model.run + 1 : 0;
        end

      ON:
        if (pd_synced)
          next = enter(next, DOWN);
        else if (mode_synced != model.applied)
          next = enter(next, BREAK);
        else if (model.elapsed < SETTLE_CYCLES)
          next.elapsed = model.elapsed + 1;

      BREAK:
        if (pd_synced)
          next = enter(next, DOWN);
        else if (model.elapsed + 1 == BREAK_CYCLES) begin
          next = enter(next, ON);
          next.applied = mode_synced;
        end else
          next.elapsed = model.elapsed + 1;

      DOWN:
        if (model.elapsed + 1 == DOWN_CYCLES)
          next = enter(next, OFF);
        else
          next.elapsed = model.elapsed + 1;

      FAIL:
        if (pd_synced)
          next = enter(next, OFF);

      default:
        next = enter(next, OFF);
    endcase
    return next;
  endfunction

  // {ready, rx_on, tx_on, pre, bias_en}; READY also drops on the raw pins
  function automatic logic [4:0] model_outputs(input model_t model, input logic pd_pin, input logic mode_pin);
    logic bias, precharge, tx, rx, settled, request;
    bias      = (model.state != OFF) && (model.state != FAIL);
    precharge = (model.state == PRECHARGE);
    tx        = (model.state == ON) && model.applied;
    rx        = (model.state == ON) && !model.applied;
    settled   = (model.state == ON) && (model.elapsed >= SETTLE_CYCLES);
    request   = (pd_pin !== 1'b0) || (model.pd_stages != 2'b00)
                || (mode_pin !== model.applied) || (model.mode_stages != {2{model.applied}});
    return {settled && !request, rx, tx, precharge, bias};
  endfunction

  function automatic bit same_model(input model_t first, input model_t second);
    first.previous = '0;
    second.previous = '0;
    return first == second;
  endfunction

  // model branches: an input that changes in the same instant as a clock
  // edge may be sampled before or after it, so both readings are followed
  // until the outputs tell them apart
  model_t branches [0:MAX_BRANCHES-1];
  model_t stepped  [0:MAX_BRANCHES-1];
  int branch_count = 1;

  // Icarus reads no member of an array element, hence the copy
  function automatic logic [2:0] model_state();
    model_t model;
    model = branches[0];
    return model.state;
  endfunction

  int failures = 0;
  int checks = 0;
  logic ready_compared = 1'b0;
  int edges = 0;
  int edge_branches = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    else if (failures == PRINT_LIMIT + 1)
      $display("further failures are counted, not printed");
  endtask

  function automatic string describe(input model_t model);
    return $sformatf("%s, %0d cycles", state_name(model.state), model.elapsed);
  endfunction

  task automatic compare(input string where);
    logic [4:0] seen;
    model_t model;
    int kept;
    seen = {ready, rx_on, tx_on, pre, bias_en};
    ready_compared = ready;
    kept = 0;
    checks++;
    for (int index = 0; index < branch_count; index++) begin
      model = branches[index];
      if (model_outputs(model, pd, mode) === seen) begin
        branches[kept] = model;
        kept++;
      end
    end
    if (kept > 0)
      branch_count = kept;
    else begin
      model = branches[0];
      fail($sformatf("%s: ready rx_on tx_on pre bias_en %b, model %b in %s", where, seen,
                     model_outputs(model, pd, mode), describe(model)));
    end
  endtask

  // input history, to find changes in the instant of a clock edge
  wire [2:0] inputs = {ready_in, mode, pd};
  logic [2:0] inputs_before = 3'b001;
  logic [2:0] inputs_seen = 3'b001;
  realtime inputs_time = -1.0;

  always @(inputs) begin
    if ($realtime != inputs_time) begin
      inputs_before = inputs_seen;
      inputs_time = $realtime;
    end
    inputs_seen = inputs;
  end

  task automatic step_branches(input logic [2:0] current, input logic [2:0] earlier, input logic [2:0] unsure);
    model_t candidate;
    int count;
    bit known;
    count = 0;
    for (int index = 0; index < branch_count; index++)
      for (int pick = 0; pick < 8; pick++) begin
        if ((pick & ~unsure) == 0) begin
          candidate = model_step(branches[index], (current & ~pick[2:0]) | (earlier & pick[2:0]));
          known = 0;
          for (int other = 0; other < count; other++)
            if (same_model(stepped[other], candidate))
              known = 1;
          if (!known) begin
            if (count < MAX_BRANCHES) begin
              stepped[count] = candidate;
              count++;
            end else
              fail("model branches exceed their limit");
          end
        end
      end
    for (int index = 0; index < count; index++)
      branches[index] = stepped[index];
    branch_count = count;
  endtask

  // coverage of the random sequence
  bit counting = 0;
  int entries [0:STATES-1];
  int dwell [0:STATES-1];
  int resets [0:STATES-1];
  int transitions [0:STATES-1][0:STATES-1];
  int ready_drops = 0;

  realtime edge_time;
  model_t covered;

  always @(posedge clk) begin
    edge_time = $realtime;
    #(STEP_DELAY);
    if (rst_n === 1'b1) begin
      if (inputs_time == edge_time && inputs_before != inputs)
        edge_branches++;
      step_branches(inputs, inputs_before, (inputs_time == edge_time) ? inputs_before ^ inputs : 3'b000);
      edges++;
    end else begin
      branches[0] = model_reset();
      branch_count = 1;
    end
    compare("after the clock edge");
    if (counting) begin
      covered = branches[0];
      dwell[covered.state]++;
      if (covered.previous != covered.state) begin
        entries[covered.state]++;
        transitions[covered.previous][covered.state]++;
      end
    end
  end

  always @(negedge clk) begin
    #(CHECK_DELAY);
    compare("at the falling clock edge");
  end

  always @(pd, mode) begin
    #(CHECK_DELAY);
    if (counting && ready_compared === 1'b1 && ready === 1'b0)
      ready_drops++;
    compare("after a change of pd or mode");
  end

  always @(rst_n) begin
    #(CHECK_DELAY);
    if (rst_n === 1'b0) begin
      if (counting)
        resets[model_state()]++;
      branches[0] = model_reset();
      branch_count = 1;
    end
    compare("after a change of rst_n");
  end

  // stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_state(input logic [2:0] target, input int limit, input string what);
    int waited;
    waited = 0;
    while (model_state() != target && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (model_state() != target)
      fail({"directed sequence timed out waiting for ", what});
  endtask

  task automatic reset_pulse();
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    cycles(2);
    #(PERIOD / 3);
    rst_n = 1'b1;
  endtask

  task automatic restart(input logic new_mode, input logic new_ready);
    pd = 1'b1;
    ready_in = 1'b0;
    reset_pulse();
    cycles(4);
    mode = new_mode;
    ready_in = new_ready;
    pd = 1'b0;
  endtask

  task automatic wake_to(input logic new_mode);
    restart(new_mode, 1'b1);
    wait_state(ON, 200, "ON after a wake");
    cycles(20);
  endtask

  task automatic reach_state(input logic [2:0] target);
    case (target)
      OFF:       restart(1'b1, 1'b0);
      PRECHARGE: begin restart(1'b1, 1'b0); wait_state(PRECHARGE, 10, "PRECHARGE"); cycles(10); end
      WAKE:      begin restart(1'b1, 1'b0); wait_state(WAKE, 80, "WAKE"); cycles(10); end
      ON:        wake_to(1'b1);
      BREAK:     begin wake_to(1'b1); mode = 1'b0; wait_state(BREAK, 10, "BREAK"); cycles(3); end
      DOWN:      begin wake_to(1'b1); pd = 1'b1; wait_state(DOWN, 10, "DOWN"); cycles(3); end
      default:   begin restart(1'b1, 1'b0); wait_state(FAIL, 2200, "FAIL"); cycles(3); end
    endcase
  endtask

  // directed sequences
  task automatic directed();
    wake_to(1'b1);
    cycles(20);

    // mode and pd in ON, then a second wake without reset
    #(PERIOD / 5);
    mode = 1'b0;
    cycles(60);
    #(PERIOD / 5);
    pd = 1'b1;
    cycles(40);
    pd = 1'b0;
    wait_state(ON, 200, "ON after the second wake");
    cycles(30);

    // pd in PRECHARGE and in WAKE
    restart(1'b1, 1'b1);
    wait_state(PRECHARGE, 10, "PRECHARGE");
    cycles(20);
    pd = 1'b1;
    cycles(30);

    restart(1'b1, 1'b0);
    wait_state(WAKE, 80, "WAKE");
    cycles(100);
    pd = 1'b1;
    cycles(4);
    ready_in = 1'b1;
    cycles(40);

    // ready_in never comes; FAIL left by pd, then by rst_n
    restart(1'b1, 1'b0);
    wait_state(FAIL, 2200, "FAIL");
    cycles(100);
    pd = 1'b1;
    cycles(10);
    pd = 1'b0;
    wait_state(FAIL, 2200, "FAIL a second time");
    ready_in = 1'b1;
    cycles(20);
    reset_pulse();
    wait_state(ON, 120, "ON after FAIL and reset");
    cycles(30);

    // short ready_in pulses in WAKE
    restart(1'b1, 1'b0);
    wait_state(WAKE, 80, "WAKE");
    cycles(10);
    ready_in = 1'b1;
    cycles(1);
    ready_in = 1'b0;
    cycles(20);
    ready_in = 1'b1;
    cycles(3);
    ready_in = 1'b0;
    cycles(20);
    ready_in = 1'b1;
    wait_state(ON, 10, "ON after a steady ready_in");
    cycles(20);

    // mode toggling in WAKE
    restart(1'b1, 1'b0);
    wait_state(WAKE, 80, "WAKE");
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
    wait_state(ON, 20, "ON after mode toggling in WAKE");
    cycles(40);

    // mode toggling in BREAK, ending in the other mode and in the first
    wake_to(1'b1);
    mode = 1'b0;
    cycles(6);
    mode = 1'b1;
    cycles(3);
    mode = 1'b0;
    cycles(60);

    wake_to(1'b1);
    mode = 1'b0;
    cycles(3);
    mode = 1'b1;
    cycles(60);

    // pd in BREAK
    wake_to(1'b1);
    mode = 1'b0;
    cycles(6);
    pd = 1'b1;
    cycles(40);

    // mode in the instant of a clock edge, and 1 ps either side
    for (int variant = 0; variant < 4; variant++) begin
      wake_to(1'b1);
      cycles(10);
      @(posedge clk);
      case (variant)
        0: mode = 1'b0;
        1: mode <= 1'b0;
        2: begin #(PERIOD - 0.001); mode = 1'b0; end
        default: begin #0.001; mode = 1'b0; end
      endcase
      cycles(50);
    end

    // mode and pd pulses of one cycle and of a third of a cycle in a settled ON
    wake_to(1'b1);
    mode = 1'b0;
    cycles(1);
    mode = 1'b1;
    cycles(30);
    pd = 1'b1;
    cycles(1);
    pd = 1'b0;
    cycles(30);
    for (int phase = 0; phase < 4; phase++) begin
      @(posedge clk);
      #(PERIOD / 2 + phase * PERIOD / 4);
      mode = 1'b0;
      #(PERIOD / 3);
      mode = 1'b1;
      cycles(30);
    end

    // pd in the instant of a clock edge, in ON and with mode together
    wake_to(1'b1);
    @(posedge clk);
    pd = 1'b1;
    cycles(40);

    wake_to(1'b1);
    @(posedge clk);
    pd = 1'b1;
    mode = 1'b0;
    cycles(40);

    // pd falling at ten clock phases in a settled OFF
    for (int phase = 0; phase < 10; phase++) begin
      pd = 1'b1;
      wait_state(OFF, 30, "OFF before a pd fall");
      cycles(12);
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
      cycles(12);
    end

    // pd low for a third of a cycle at eight phases
    for (int phase = 0; phase < 8; phase++) begin
      pd = 1'b1;
      wait_state(OFF, 30, "OFF before a pd pulse");
      cycles(12);
      @(posedge clk);
      #(phase * PERIOD / 8);
      pd = 1'b0;
      #(PERIOD / 3);
      pd = 1'b1;
      cycles(12);
    end
    pd = 1'b0;
    cycles(10);

    // reset in every state
    for (int target = 0; target < STATES; target++) begin
      reach_state(target[2:0]);
      reset_pulse();
      pd = 1'b1;
      cycles(4);
      pd = 1'b0;
      ready_in = 1'b1;
      wait_state(ON, 120, "ON after a reset");
      cycles(20);
    end
  endtask

  // seeded random sequence, biased by the model's state so that every
  // state and transition is reached, FAIL included
  int seed = SEED;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  function automatic bit chance(input int per_mille);
    return draw(1000) < per_mille;
  endfunction

  function automatic int reset_rate(input logic [2:0] state);
    case (state)
      OFF:       return 10;
      PRECHARGE: return 4;
      WAKE:      return 3;
      ON:        return 6;
      BREAK:     return 12;
      DOWN:      return 20;
      default:   return 25;
    endcase
  endfunction

  task automatic random_sequence();
    logic [2:0] state;
    logic [2:0] last_state;
    int offset;
    int reset_left;
    int wake_cycles;
    int ready_at;
    int abort_at;
    bit starve;
    bit bounce;

    last_state = OFF;
    reset_left = 0;
    wake_cycles = 0;
    ready_at = 0;
    abort_at = -1;
    starve = 0;
    bounce = 0;

    pd = 1'b1;
    ready_in = 1'b0;
    reset_pulse();
    cycles(4);
    counting = 1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      offset = chance(40) ? 0 : 1 + draw(31249);
      #(offset * 0.001);
      state = model_state();

      if (state == WAKE && last_state != WAKE) begin
        starve = chance(120);
        abort_at = (!starve && chance(150)) ? draw(60) : -1;
        ready_at = draw(40);
        wake_cycles = 0;
      end
      if (state != WAKE)
        starve = 0;
      last_state = state;

      // reset pulses of one to three cycles, never at a clock edge
      if (rst_n === 1'b0) begin
        if (reset_left > 0)
          reset_left--;
        else if (offset != 0)
          rst_n = 1'b1;
        if (chance(300)) pd = ~pd;
        if (chance(300)) mode = ~mode;
        continue;
      end
      if (!starve && offset != 0 && chance(reset_rate(state))) begin
        rst_n = 1'b0;
        reset_left = draw(3);
        continue;
      end

      case (state)
        OFF: begin
          if (pd && chance(100))
            pd = 1'b0;
          else if (!pd && chance(60))
            pd = 1'b1;
          if (chance(50)) mode = ~mode;
          if (chance(100)) ready_in = ~ready_in;
        end

        PRECHARGE: begin
          if (chance(4)) pd = 1'b1;
          if (chance(30)) mode = ~mode;
          if (chance(100)) ready_in = ~ready_in;
        end

        WAKE: begin
          if (starve)
            ready_in = 1'b0;
          else begin
            if (wake_cycles == abort_at)
              pd = 1'b1;
            if (wake_cycles < ready_at)
              ready_in = chance(350);
            else
              ready_in = !chance(20);
          end
          if (chance(30)) mode = ~mode;
          wake_cycles++;
        end

        ON: begin
          if (bounce) begin
            mode = ~mode;
            bounce = 0;
          end else if (chance(40)) begin
            mode = ~mode;
            bounce = chance(300);
          end
          if (chance(15)) pd = 1'b1;
          if (chance(50)) ready_in = ~ready_in;
        end

        BREAK: begin
          if (chance(60)) mode = ~mode;
          if (chance(30)) pd = 1'b1;
          bounce = 0;
        end

        DOWN: begin
          if (chance(100)) mode = ~mode;
          if (chance(100)) pd = ~pd;
        end

        default: begin
          if (!pd && chance(30))
            pd = 1'b1;
          else if (pd && chance(100))
            pd = 1'b0;
          if (chance(100)) ready_in = ~ready_in;
        end
      endcase
    end
    counting = 0;
  endtask

  // coverage report; a table transition never taken is a failure
  task automatic report_coverage();
    int targets [0:11];
    int sources [0:11];
    sources = '{OFF, PRECHARGE, PRECHARGE, WAKE, WAKE, WAKE, ON, ON, BREAK, BREAK, DOWN, FAIL};
    targets = '{PRECHARGE, OFF, WAKE, OFF, ON, FAIL, BREAK, DOWN, ON, DOWN, OFF, OFF};

    $display("random sequence: %0d cycles, seed %0d, %0d inputs changed in the instant of a clock edge",
             CYCLES, SEED, edge_branches);
    $display("%-10s %8s %8s %8s", "state", "entries", "cycles", "resets");
    for (int state = 0; state < STATES; state++) begin
      $display("%-10s %8d %8d %8d", state_name(state[2:0]), entries[state], dwell[state], resets[state]);
      if (dwell[state] == 0)
        fail({"coverage hole: the random sequence never reached ", state_name(state[2:0])});
      if (resets[state] == 0)
        fail({"coverage hole: the random sequence never reset in ", state_name(state[2:0])});
    end
    $display("%-22s %8s", "transition", "count");
    for (int index = 0; index < 12; index++) begin
      $display("%-22s %8d", {state_name(sources[index][2:0]), " -> ", state_name(targets[index][2:0])},
               transitions[sources[index]][targets[index]]);
      if (transitions[sources[index]][targets[index]] == 0)
        fail({"coverage hole: the random sequence never took ", state_name(sources[index][2:0]),
              " -> ", state_name(targets[index][2:0])});
    end
    for (int from = 0; from < STATES; from++)
      for (int to = 0; to < STATES; to++)
        if (transitions[from][to] > 0) begin
          bit listed;
          listed = 0;
          for (int index = 0; index < 12; index++)
            if (sources[index] == from && targets[index] == to)
              listed = 1;
          if (!listed)
            fail({"model took a transition outside the table: ", state_name(from[2:0]), " -> ",
                  state_name(to[2:0])});
        end
    $display("READY dropped between clock edges %0d times", ready_drops);
  endtask

  initial begin
    for (int state = 0; state < STATES; state++) begin
      entries[state] = 0;
      dwell[state] = 0;
      resets[state] = 0;
      for (int to = 0; to < STATES; to++)
        transitions[state][to] = 0;
    end
    branches[0] = model_reset();

    $display("seq check against the reference model");
    cycles(3);
    rst_n = 1'b1;
    cycles(2);

    directed();
    $display("directed sequences done at %0.1f us, %0d failures", $realtime / 1000.0, failures);
    random_sequence();
    report_coverage();

    $display("%0d clock edges, %0d comparisons", edges, checks);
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
