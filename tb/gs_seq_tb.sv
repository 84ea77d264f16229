// Sequencer logic testbench

`timescale 1ns / 1ps

module gs_seq_tb;

  localparam int HALF_PERIOD = 5;
  localparam int SYNC_EDGES = 2;
  localparam int BIAS_EDGES = 10;
  localparam int SETTLE_EDGES = 8;
  localparam int BIAS_EDGE = SYNC_EDGES;
  localparam int AMP_EDGE = BIAS_EDGE + BIAS_EDGES;
  localparam int READY_EDGE = AMP_EDGE + SETTLE_EDGES;
  localparam int FULL_WAKE = READY_EDGE + 3;
  localparam int SEED = 5;
  localparam int SHOWN = 40;

  `include "gs_seq_dut.svh"

  // Run the clock on a 5 ns grid
  initial begin
    CLK = 1'b0;
    clock_on = 1'b1;
    forever begin
      #HALF_PERIOD;
      if (clock_on) CLK = !CLK;
    end
  end

  // Reference state table
  typedef enum logic [1:0] {SLEEP, BIAS, SETTLE, RUN} state_t;

  state_t state = SLEEP;
  int dwell = 0;
  int edges = 0;
  int checked_edges = 0;
  bit runt = 1'b0;
  bit runt_open = 1'b0;
  bit shortened = 1'b0;
  int runts = 0;
  int runts_counted = 0;
  int bias_edge = 0;
  int amp_edge = 0;
  int ready_edge = 0;

  int failures = 0;
  int checks = 0;
  int shown = 0;
  string scenario = "power_up";

  task automatic mismatch(input string text);
    failures++;
    if (shown < SHOWN)
      $display("  mismatch at %0.1f ns in %s: %s (model %s, %0d edges since release)",
               $realtime, scenario, text, state.name(), edges);
    shown++;
  endtask

  task automatic expect_output(input string name, input logic value, input logic expected);
    if (value !== expected) mismatch($sformatf("%s is %b, expected %b", name, value, expected));
  endtask

  // Check the edge counts of one wake
  // Each output must first be seen high at its own edge, or not at all if the wake was cut short.
  task automatic expect_edge(input string name, input int seen, input int nominal);
    int expected;
    expected = nominal - shortened;
    if (checked_edges < expected) expected = 0;
    if (seen != expected)
      mismatch($sformatf("%s first high at edge %0d, expected %0d", name, seen, expected));
  endtask

  task automatic close_wake();
    expect_edge("bias_en", bias_edge, BIAS_EDGE);
    expect_edge("amp_en", amp_edge, AMP_EDGE);
    expect_edge("READY", ready_edge, READY_EDGE);
  endtask

  task automatic start_wake();
    edges = 0;
    checked_edges = 0;
    bias_edge = 0;
    amp_edge = 0;
    ready_edge = 0;
    shortened = 1'b0;
  endtask

  // Enter SLEEP at once on PD
  always @(posedge PD) begin
    close_wake();
    start_wake();
    state = SLEEP;
    dwell = 0;
    runt = 1'b0;
    runt_open = 1'b0;
  end

  // Note a release in the high phase
  // The gated clock then rises at the release itself while the first synchroniser flop's
  // D falls, so that flop may take either value. The first full edge decides which.
  always @(negedge PD) begin
    if (clock_on && $time % HALF_PERIOD == 0)
      $fatal(1, "stimulus releases PD on a clock edge at %0d ns", $time);
    start_wake();
    runt = CLK === 1'b1;
    if (runt) runts++;
  end

  // Step the table on each rising edge
  always @(posedge CLK) begin
    if (PD === 1'b0) begin
      edges++;
      dwell++;
      runt_open = runt;
      runt = 1'b0;
      case (state)
        SLEEP:  if (dwell == SYNC_EDGES)   begin state = BIAS;   dwell = 0; end
        BIAS:   if (dwell == BIAS_EDGES)   begin state = SETTLE; dwell = 0; end
        SETTLE: if (dwell == SETTLE_EDGES) begin state = RUN;    dwell = 0; end
        RUN:    dwell = 0;
      endcase
    end
  end

  task automatic compare();
    checks++;
    if (runt_open) begin
      if (state == SLEEP && dwell == 1 && bias_en === 1'b1) begin
        state = BIAS;
        dwell = 0;
        shortened = 1'b1;
        runts_counted++;
      end
      runt_open = 1'b0;
    end

    expect_output("bias_en", bias_en, state != SLEEP);
    expect_output("amp_en", amp_en, state == SETTLE || state == RUN);
    expect_output("READY", READY, state == RUN);
    expect_output("rst_int", rst_int, RST || state != RUN);

    checked_edges = edges;
    if (bias_edge == 0 && bias_en === 1'b1) bias_edge = edges;
    if (amp_edge == 0 && amp_en === 1'b1) amp_edge = edges;
    if (ready_edge == 0 && READY === 1'b1) ready_edge = edges;
  endtask

  // Compare after every input change
  // Inputs move on a 1 ns grid and the cell models switch 0.1 ns after their inputs.
  always @(CLK or PD or RST) begin
    #0.5;
    compare();
  end

  // Stimulus helpers
  task automatic release_low();
    @(negedge CLK);
    #2 PD = 1'b0;
  endtask

  task automatic wake(input int count);
    release_low();
    repeat (count) @(posedge CLK);
  endtask

  task automatic assert_pd();
    PD = 1'b1;
  endtask

  task automatic sleep(input int count);
    assert_pd();
    repeat (count) @(posedge CLK);
  endtask

  task automatic hold(input int steps);
    repeat (steps) begin
      #10;
      compare();
    end
  endtask

  int start_checks;
  int start_failures;

  task automatic begin_scenario(input string name);
    scenario = name;
    start_checks = checks;
    start_failures = failures;
  endtask

  task automatic end_scenario(input string detail);
    $display("%-18s %5d checks  %3d failures  %s", scenario, checks - start_checks,
             failures - start_failures, detail);
  endtask

  // PD pulses in every state
  int pulse_edges[] = '{0, 1, 2, 3, 6, 11, 12, 13, 16, 19, 20, 21, 26};
  int in_state[4];

  task automatic pd_in_each_state();
    begin_scenario("pd_in_each_state");
    foreach (in_state[i]) in_state[i] = 0;
    foreach (pulse_edges[i]) begin
      wake(pulse_edges[i]);
      #3;
      in_state[state]++;
      assert_pd();
      repeat (2) @(posedge CLK);
      wake(FULL_WAKE);
      #3 sleep(2);
    end
    end_scenario($sformatf("asserted in SLEEP %0d, BIAS %0d, SETTLE %0d, RUN %0d",
                           in_state[SLEEP], in_state[BIAS], in_state[SETTLE], in_state[RUN]));
  endtask

  // PD pulses at the edges of each state change
  int change_edges[] = '{1, BIAS_EDGE, AMP_EDGE, READY_EDGE};
  int offsets[] = '{-1, 0, 1};

  task automatic pd_at_state_edges();
    begin_scenario("pd_at_state_edges");
    foreach (change_edges[i])
      foreach (offsets[j]) begin
        wake(change_edges[i] - 1);
        #((change_edges[i] == 1 ? 3 : 2 * HALF_PERIOD) + offsets[j]) assert_pd();
        repeat (2) @(posedge CLK);
        wake(FULL_WAKE);
        #3 sleep(2);
      end
    end_scenario($sformatf("edges %0d %0d %0d %0d at -1, 0 and +1 ns", change_edges[0],
                           change_edges[1], change_edges[2], change_edges[3]));
  endtask

  // PD glitches shorter than a clock period
  int glitch_states[] = '{5, 15, 24};
  int glitch_starts[] = '{6, 6, 6, 1, 1, 1, 8, 4, 2};
  int glitch_widths[] = '{1, 2, 3, 1, 2, 3, 4, 5, 9};

  task automatic pd_glitch();
    int count;
    begin_scenario("pd_glitch");
    count = 0;
    foreach (glitch_states[i])
      foreach (glitch_starts[j]) begin
        wake(glitch_states[i]);
        #(glitch_starts[j]) assert_pd();
        #(glitch_widths[j]) PD = 1'b0;
        count++;
        repeat (FULL_WAKE) @(posedge CLK);
        #3 sleep(2);
      end
    end_scenario($sformatf("%0d glitches of 1 to 9 ns in BIAS, SETTLE and RUN", count));
  endtask

  // RST around READY
  task automatic rst_pulse(input int on_edge, input int on_offset, input int off_edge,
                           input int off_offset);
    wake(0);
    fork
      begin
        repeat (on_edge) @(posedge CLK);
        #(on_offset) RST = 1'b1;
      end
      begin
        repeat (off_edge) @(posedge CLK);
        #(off_offset) RST = 1'b0;
      end
    join
    repeat (FULL_WAKE) @(posedge CLK);
    #3 sleep(2);
  endtask

  task automatic rst_around_ready();
    begin_scenario("rst_around_ready");
    rst_pulse(15, 3, 18, 3);
    rst_pulse(16, 3, 23, 3);
    rst_pulse(READY_EDGE - 1, 9, READY_EDGE, 1);
    rst_pulse(READY_EDGE, 0, READY_EDGE + 3, 3);
    rst_pulse(READY_EDGE, 1, READY_EDGE, 4);
    rst_pulse(17, 3, READY_EDGE, 0);
    rst_pulse(READY_EDGE + 2, 3, READY_EDGE + 2, 4);
    rst_pulse(READY_EDGE + 2, 7, READY_EDGE + 3, 2);

    RST = 1'b1;
    wake(FULL_WAKE);
    #3 RST = 1'b0;
    repeat (3) @(posedge CLK);
    #3 sleep(2);
    end_scenario("asserted before READY, across its edge and after it");
  endtask

  // Clock stopped in power-down
  task automatic stop_clock_low();
    @(negedge CLK);
    clock_on = 1'b0;
  endtask

  task automatic stop_clock_high();
    @(posedge CLK);
    clock_on = 1'b0;
  endtask

  task automatic clock_stopped();
    begin_scenario("clock_stopped");

    wake(FULL_WAKE);
    stop_clock_low();
    #3 assert_pd();
    hold(10);
    clock_on = 1'b1;
    repeat (3) @(posedge CLK);
    wake(FULL_WAKE);

    #3 assert_pd();
    stop_clock_low();
    hold(10);
    #2 PD = 1'b0;
    hold(6);
    clock_on = 1'b1;
    repeat (FULL_WAKE) @(posedge CLK);

    #3 assert_pd();
    stop_clock_low();
    hold(5);
    clock_on = 1'b1;
    repeat (3) @(posedge CLK);
    stop_clock_low();
    hold(5);
    #2 PD = 1'b0;
    hold(3);
    clock_on = 1'b1;
    repeat (FULL_WAKE) @(posedge CLK);

    #3 assert_pd();
    repeat (2) @(posedge CLK);
    wake(6);
    stop_clock_high();
    #2 assert_pd();
    hold(5);
    #2 PD = 1'b0;
    hold(3);
    clock_on = 1'b1;
    repeat (FULL_WAKE) @(posedge CLK);
    #3 sleep(2);

    end_scenario("stopped low and high, released stopped and running");
  endtask

  // Random pulses from a fixed seed
  task automatic random_pulses();
    int seed;
    int count;
    begin_scenario("random_pulses");
    seed = SEED;
    for (count = 0; count < 60; count++) begin
      #(1 + $unsigned($random(seed)) % 30);
      if ($time % HALF_PERIOD == 0) #1;
      PD = 1'b0;

      repeat ($unsigned($random(seed)) % (FULL_WAKE + 8)) begin
        @(posedge CLK);
        if ($unsigned($random(seed)) % 4 == 0) begin
          #(1 + $unsigned($random(seed)) % 9);
          RST = !RST;
        end
      end

      #(1 + $unsigned($random(seed)) % 9) assert_pd();
    end
    RST = 1'b0;
    repeat (2) @(posedge CLK);
    end_scenario($sformatf("%0d pulses, seed %0d", count, SEED));
  endtask

  initial begin
    PD = 1'b1;
    RST = 1'b0;

    begin_scenario("power_up");
    repeat (4) @(posedge CLK);
    wake(FULL_WAKE);
    #3 sleep(3);
    end_scenario("one full wake from power-up");

    pd_in_each_state();
    pd_at_state_edges();
    pd_glitch();
    rst_around_ready();
    clock_stopped();
    random_pulses();

    #20;
    close_wake();
    $display("%0d runts at a release in the high phase, %0d counted as the first edge",
             runts, runts_counted);
    if (shown > SHOWN) $display("%0d more mismatches not shown", shown - SHOWN);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
