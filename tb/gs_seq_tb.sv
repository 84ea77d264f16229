// Sequencer logic testbench

`timescale 1ns / 1ps

module gs_seq_tb;

  localparam int HALF_PERIOD = 5;
  localparam int SYNC_EDGES = 2;
  localparam int BIAS_EDGES = 10;
  localparam int SETTLE_EDGES = 8;
  localparam int STBY_SETTLE_EDGES = 4;
  localparam int BIAS_EDGE = SYNC_EDGES;
  localparam int AMP_EDGE = BIAS_EDGE + BIAS_EDGES;
  localparam int READY_EDGE = AMP_EDGE + SETTLE_EDGES;
  localparam int FULL_WAKE = READY_EDGE + 3;
  localparam int STBY_AMP_EDGE = SYNC_EDGES + 1;
  localparam int STBY_READY_EDGE = STBY_AMP_EDGE + STBY_SETTLE_EDGES;
  localparam int FULL_RELEASE = FULL_WAKE > STBY_READY_EDGE + 3 ? FULL_WAKE : STBY_READY_EDGE + 3;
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
  int bias_dwell = 0;
  int settle_length = SETTLE_EDGES;
  int stby_edges = 0;
  bit released;
  bit bias_ending;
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
  bit standby = 1'b0;
  bit standby_ended = 1'b0;
  int stby_fall_edge = 0;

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

  // Check the edge counts of one wake or standby release
  // Each output must first be seen high at its own edge, or not at all if the wake was cut short.
  task automatic expect_edge(input string name, input int seen, input int nominal);
    int expected;
    expected = nominal;
    if (checked_edges < expected) expected = 0;
    if (seen != expected)
      mismatch($sformatf("%s first high at edge %0d, expected %0d", name, seen, expected));
  endtask

  // Close the span since the last release or standby
  // A standby release enables the amplifier on the edge after its synchroniser, but never
  // before BIAS ends, and only the enable on the last BIAS edge gets the full SETTLE.
  task automatic close_span();
    int bias_end;
    int amp_expected;
    int ready_expected;
    bias_end = AMP_EDGE - shortened;
    if (!standby) begin
      amp_expected = bias_end;
      ready_expected = READY_EDGE - shortened;
    end else if (!standby_ended) begin
      amp_expected = 0;
      ready_expected = 0;
    end else begin
      amp_expected = stby_fall_edge + STBY_AMP_EDGE;
      if (amp_expected <= bias_end) begin
        amp_expected = bias_end;
        ready_expected = bias_end + SETTLE_EDGES;
      end else begin
        ready_expected = amp_expected + STBY_SETTLE_EDGES;
      end
    end
    expect_edge("amp_en", amp_edge, amp_expected);
    expect_edge("READY", ready_edge, ready_expected);
  endtask

  task automatic start_span(input bit in_standby);
    amp_edge = 0;
    ready_edge = 0;
    standby = in_standby;
    standby_ended = 1'b0;
  endtask

  task automatic close_wake();
    expect_edge("bias_en", bias_edge, BIAS_EDGE - shortened);
    close_span();
  endtask

  task automatic start_wake();
    edges = 0;
    checked_edges = 0;
    bias_edge = 0;
    shortened = 1'b0;
    start_span(STBY === 1'b1);
  endtask

  // Enter SLEEP at once on PD
  always @(posedge PD) begin
    close_wake();
    start_wake();
    state = SLEEP;
    dwell = 0;
    bias_dwell = 0;
    stby_edges = 0;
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
    stby_edges = 0;
    runt = CLK === 1'b1;
    if (runt) runts++;
  end

  // Drop to BIAS at once on STBY
  // Only the amplifier stops, and the BIAS count goes on.
  always @(posedge STBY) begin
    stby_edges = 0;
    if (PD === 1'b0) begin
      close_span();
      start_span(1'b1);
      if (state == SETTLE || state == RUN) begin
        state = BIAS;
        dwell = 0;
      end
    end
  end

  // Note the release of STBY
  // A fall on a rising edge may or may not be seen by the first synchroniser flop, so the
  // stimulus keeps it off the clock's edges.
  always @(negedge STBY) begin
    if (PD === 1'b0) begin
      if (clock_on && $time % HALF_PERIOD == 0)
        $fatal(1, "stimulus releases STBY on a clock edge at %0d ns", $time);
      standby_ended = 1'b1;
      stby_fall_edge = edges;
    end
  end

  // Step the table on each rising edge
  // The standby synchroniser is read as it was before the edge.
  always @(posedge CLK) begin
    if (PD === 1'b0) begin
      edges++;
      runt_open = runt;
      runt = 1'b0;
      released = STBY === 1'b0 && stby_edges >= SYNC_EDGES;
      if (STBY === 1'b0 && stby_edges < SYNC_EDGES) stby_edges++;
      case (state)
        SLEEP: begin
          dwell++;
          if (dwell == SYNC_EDGES) begin
            state = BIAS;
            dwell = 0;
          end
        end
        BIAS: begin
          bias_ending = bias_dwell == BIAS_EDGES - 1;
          if (bias_dwell < BIAS_EDGES) bias_dwell++;
          if (released && bias_dwell == BIAS_EDGES) begin
            state = SETTLE;
            dwell = 0;
            settle_length = bias_ending ? SETTLE_EDGES : STBY_SETTLE_EDGES;
          end
        end
        SETTLE: begin
          dwell++;
          if (dwell == settle_length) begin
            state = RUN;
            dwell = 0;
          end
        end
        RUN: dwell = 0;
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
  always @(CLK or PD or STBY or RST) begin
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
    $display("%-20s %5d checks  %3d failures  %s", scenario, checks - start_checks,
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
  task automatic rst_window(input int on_edge, input int on_offset, input int off_edge,
                            input int off_offset);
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
  endtask

  task automatic rst_pulse(input int on_edge, input int on_offset, input int off_edge,
                           input int off_offset);
    wake(0);
    rst_window(on_edge, on_offset, off_edge, off_offset);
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

  // Release STBY off the clock's edges
  task automatic release_stby();
    if ($time % HALF_PERIOD == 0) #1;
    STBY = 1'b0;
  endtask

  // STBY pulses in every state
  int stby_widths[] = '{1, 6};

  task automatic stby_in_each_state();
    begin_scenario("stby_in_each_state");
    foreach (in_state[i]) in_state[i] = 0;

    // Pulse STBY in power-down
    repeat (2) @(posedge CLK);
    in_state[SLEEP]++;
    #3 STBY = 1'b1;
    repeat (2) @(posedge CLK);
    #4 release_stby();
    wake(FULL_WAKE);
    #3 sleep(2);

    foreach (pulse_edges[i])
      foreach (stby_widths[j]) begin
        wake(pulse_edges[i]);
        #3;
        in_state[state]++;
        STBY = 1'b1;
        repeat (stby_widths[j]) @(posedge CLK);
        #4 release_stby();
        repeat (FULL_RELEASE) @(posedge CLK);
        #3 sleep(2);
      end
    end_scenario($sformatf("raised in SLEEP %0d, BIAS %0d, SETTLE %0d, RUN %0d", in_state[SLEEP],
                           in_state[BIAS], in_state[SETTLE], in_state[RUN]));
  endtask

  // STBY raised at the edges of each state change
  // The second loop raises it again at the edges of a standby release, counted from the fall
  // of STBY.
  int release_edges[] = '{1, SYNC_EDGES, STBY_AMP_EDGE, STBY_READY_EDGE};

  task automatic stby_at_state_edges();
    begin_scenario("stby_at_state_edges");
    foreach (change_edges[i])
      foreach (offsets[j]) begin
        wake(change_edges[i] - 1);
        #((change_edges[i] == 1 ? 3 : 2 * HALF_PERIOD) + offsets[j]) STBY = 1'b1;
        repeat (2) @(posedge CLK);
        #4 release_stby();
        repeat (FULL_RELEASE) @(posedge CLK);
        #3 sleep(2);
      end

    foreach (release_edges[i])
      foreach (offsets[j]) begin
        wake(FULL_WAKE);
        #3 STBY = 1'b1;
        @(posedge CLK);
        #4 release_stby();
        repeat (release_edges[i] - 1) @(posedge CLK);
        #(2 * HALF_PERIOD + offsets[j]) STBY = 1'b1;
        repeat (2) @(posedge CLK);
        #4 release_stby();
        repeat (FULL_RELEASE) @(posedge CLK);
        #3 sleep(2);
      end
    end_scenario($sformatf("wake edges %0d %0d %0d %0d, release edges %0d %0d %0d %0d",
                           change_edges[0], change_edges[1], change_edges[2], change_edges[3],
                           release_edges[0], release_edges[1], release_edges[2],
                           release_edges[3]));
  endtask

  // STBY released around the end of BIAS
  // STBY is raised in power-down and falls after the given edge of the wake.
  int fall_edges[] = '{0, 1, 2, 5, 7, 8, 9, 10, 11, 12, 13, 20, 40};

  task automatic stby_release_timing();
    begin_scenario("stby_release_timing");
    foreach (fall_edges[i]) begin
      #3 STBY = 1'b1;
      repeat (2) @(posedge CLK);
      wake(fall_edges[i]);
      #(fall_edges[i] == 0 ? 1 : 4) release_stby();
      repeat (FULL_RELEASE) @(posedge CLK);
      #3 sleep(2);
    end
    end_scenario($sformatf("raised in power-down, released after edge 0 to %0d",
                           fall_edges[fall_edges.size() - 1]));
  endtask

  // STBY and PD raised and released in both orders
  int release_gaps[] = '{1, 9, 10, 15};

  task automatic stby_and_pd();
    int count;
    begin_scenario("stby_and_pd");
    count = 0;
    for (int pd_first = 0; pd_first < 2; pd_first++)
      for (int pd_released_first = 0; pd_released_first < 2; pd_released_first++)
        foreach (release_gaps[i]) begin
          wake(FULL_WAKE);
          #3;
          if (pd_first) assert_pd();
          else STBY = 1'b1;
          repeat (2) @(posedge CLK);
          #3;
          if (pd_first) STBY = 1'b1;
          else assert_pd();
          repeat (2) @(posedge CLK);

          if (pd_released_first) begin
            release_low();
            repeat (release_gaps[i]) @(posedge CLK);
            #4 release_stby();
          end else begin
            #4 release_stby();
            repeat (release_gaps[i]) @(posedge CLK);
            release_low();
          end
          count++;
          repeat (FULL_RELEASE) @(posedge CLK);
          #3 sleep(2);
        end
    end_scenario($sformatf("%0d pairs, raised and released in both orders", count));
  endtask

  // STBY glitches shorter than a clock period
  task automatic stby_glitch();
    int count;
    begin_scenario("stby_glitch");
    count = 0;
    foreach (glitch_states[i])
      foreach (glitch_starts[j]) begin
        wake(glitch_states[i]);
        #(glitch_starts[j]) STBY = 1'b1;
        #(glitch_widths[j]) release_stby();
        count++;
        repeat (FULL_RELEASE) @(posedge CLK);
        #3 sleep(2);
      end
    end_scenario($sformatf("%0d glitches of 1 to 9 ns in BIAS, SETTLE and RUN", count));
  endtask

  // RST around READY after a standby release
  // Edges are counted from the fall of STBY, which comes one edge after it rose in RUN.
  task automatic stby_rst_pulse(input int on_edge, input int on_offset, input int off_edge,
                                input int off_offset);
    wake(FULL_WAKE);
    #3 STBY = 1'b1;
    @(posedge CLK);
    #4 release_stby();
    rst_window(on_edge, on_offset, off_edge, off_offset);
    repeat (FULL_RELEASE) @(posedge CLK);
    #3 sleep(2);
  endtask

  task automatic rst_after_standby();
    begin_scenario("rst_after_standby");
    stby_rst_pulse(1, 3, STBY_AMP_EDGE, 3);
    stby_rst_pulse(STBY_AMP_EDGE, 3, STBY_READY_EDGE + 3, 3);
    stby_rst_pulse(STBY_READY_EDGE - 1, 9, STBY_READY_EDGE, 1);
    stby_rst_pulse(STBY_READY_EDGE, 0, STBY_READY_EDGE + 3, 3);
    stby_rst_pulse(STBY_READY_EDGE, 1, STBY_READY_EDGE, 4);
    stby_rst_pulse(1, 3, STBY_READY_EDGE, 0);
    stby_rst_pulse(STBY_READY_EDGE + 2, 3, STBY_READY_EDGE + 2, 4);
    stby_rst_pulse(STBY_READY_EDGE + 2, 7, STBY_READY_EDGE + 3, 2);

    wake(FULL_WAKE);
    #3 RST = 1'b1;
    @(posedge CLK);
    #3 STBY = 1'b1;
    @(posedge CLK);
    #4 release_stby();
    repeat (FULL_RELEASE) @(posedge CLK);
    #3 RST = 1'b0;
    repeat (3) @(posedge CLK);
    #3 sleep(2);
    end_scenario("asserted before READY, across its edge, after it and through the standby");
  endtask

  // Random pulses from a fixed seed
  task automatic random_pulses();
    int seed;
    int count;
    begin_scenario("random_pulses");
    seed = SEED;
    for (count = 0; count < 80; count++) begin
      if ($unsigned($random(seed)) % 4 == 0) begin
        #(1 + $unsigned($random(seed)) % 9);
        STBY = !STBY;
      end
      #(1 + $unsigned($random(seed)) % 30);
      if ($time % HALF_PERIOD == 0) #1;
      PD = 1'b0;

      repeat ($unsigned($random(seed)) % (FULL_WAKE + 8)) begin
        @(posedge CLK);
        case ($unsigned($random(seed)) % 8)
          0, 1: begin
            #(1 + $unsigned($random(seed)) % 9);
            RST = !RST;
          end
          2: begin
            #(1 + $unsigned($random(seed)) % 9);
            if (STBY) release_stby();
            else STBY = 1'b1;
          end
          default: ;
        endcase
      end

      #(1 + $unsigned($random(seed)) % 9) assert_pd();
    end
    RST = 1'b0;
    STBY = 1'b0;
    repeat (2) @(posedge CLK);
    end_scenario($sformatf("%0d pulses of PD, RST and STBY, seed %0d", count, SEED));
  endtask

  initial begin
    PD = 1'b1;
    STBY = 1'b0;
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
    stby_in_each_state();
    stby_at_state_edges();
    stby_release_timing();
    stby_and_pd();
    stby_glitch();
    rst_after_standby();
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
