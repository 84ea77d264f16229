// Sequencer reset test

`timescale 1ns / 1ps

module gs_seq_reset_tb;

  localparam int HALF_PERIOD = 5;
  localparam int WAKE_EDGES = 24;

  `include "gs_seq_dut.svh"

  // Leave every input unknown at power-up
  initial begin
    CLK = 1'bx;
    clock_on = 1'b0;
    forever begin
      #HALF_PERIOD;
      if (clock_on) CLK = CLK !== 1'b1;
    end
  end

  int unknown_outputs = 0;
  int samples = 0;
  int start_unknown;
  int start_samples;
  string phase;

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // Count every unknown output of one sample
  task automatic sample();
    samples++;
    if (unknown(bias_en)) report("bias_en", bias_en);
    if (unknown(amp_en)) report("amp_en", amp_en);
    if (unknown(rst_int)) report("rst_int", rst_int);
    if (unknown(READY)) report("READY", READY);
  endtask

  task automatic report(input string name, input logic value);
    if (unknown_outputs < 20)
      $display("  %s is %b at %0.1f ns in %s", name, value, $realtime, phase);
    unknown_outputs++;
  endtask

  // Sample every nanosecond between input changes
  // Inputs move on whole nanoseconds and the cell models switch 0.1 ns after their inputs.
  task automatic watch(input int nanoseconds);
    repeat (nanoseconds) begin
      #0.5 sample();
      #0.5;
    end
  endtask

  task automatic begin_phase(input string name);
    phase = name;
    start_unknown = unknown_outputs;
    start_samples = samples;
  endtask

  task automatic end_phase();
    $display("%-22s %4d samples  %3d unknown outputs", phase, samples - start_samples,
             unknown_outputs - start_unknown);
  endtask

  // Wake from power-down and run with RST pulses
  task automatic wake_and_run();
    watch(2);
    PD = 1'b0;
    watch(10 * WAKE_EDGES);
    RST = 1'b1;
    watch(13);
    RST = 1'b0;
    watch(17);
  endtask

  int before_pd;

  initial begin
    PD = 1'bx;
    STBY = 1'bx;
    RST = 1'bx;

    // Check that power-up really starts unknown
    #0.5;
    before_pd = unknown(bias_en) + unknown(amp_en) + unknown(rst_int) + unknown(READY);
    $display("power-up: %0d of 4 outputs unknown before PD is asserted", before_pd);
    if (before_pd == 0) $fatal(1, "the outputs are known before PD, so power-up was not unknown");
    #2.5;

    // Hold PD with CLK, STBY and RST still unknown
    // The host may not drive them yet while VDD ramps, and PD alone must settle every output.
    begin_phase("power_up_pd_held");
    PD = 1'b1;
    watch(40);
    CLK = 1'b0;
    clock_on = 1'b1;
    watch(30);
    RST = 1'b0;
    watch(30);
    STBY = 1'b0;
    watch(30);
    end_phase();

    begin_phase("power_up_wake");
    wake_and_run();
    end_phase();

    begin_phase("pd_from_run");
    @(posedge CLK);
    #3 PD = 1'b1;
    watch(50);
    end_phase();

    begin_phase("second_wake");
    wake_and_run();
    end_phase();

    begin_phase("pd_at_clock_edge");
    @(posedge CLK) PD = 1'b1;
    watch(50);
    end_phase();

    begin_phase("third_wake");
    wake_and_run();
    end_phase();

    begin_phase("stby_from_run");
    @(posedge CLK);
    #3 STBY = 1'b1;
    watch(50);
    end_phase();

    begin_phase("stby_release");
    STBY = 1'b0;
    watch(10 * WAKE_EDGES);
    RST = 1'b1;
    watch(13);
    RST = 1'b0;
    watch(17);
    end_phase();

    // Hold STBY through a PD pulse
    // The wake rests in BIAS until STBY falls.
    begin_phase("stby_through_pd");
    @(posedge CLK);
    #3 STBY = 1'b1;
    watch(20);
    PD = 1'b1;
    watch(50);
    PD = 1'b0;
    watch(10 * WAKE_EDGES);
    STBY = 1'b0;
    watch(10 * WAKE_EDGES);
    end_phase();

    begin_phase("pd_clock_stopped");
    @(negedge CLK) clock_on = 1'b0;
    #3 PD = 1'b1;
    watch(60);
    PD = 1'b0;
    watch(30);
    end_phase();

    begin_phase("wake_after_restart");
    clock_on = 1'b1;
    watch(10 * WAKE_EDGES);
    end_phase();

    $display("each output found x or z at a sample after PD first rose is counted once");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
