// Wake-up sequencer

module gs_seq (
  input  logic CLK,
  input  logic PD,
  input  logic RST,
  output logic bias_en,
  output logic amp_en,
  output logic rst_int,
  output logic READY
);

  logic       clk_gated;
  logic [1:0] sync;
  logic [4:0] count;

  // Stop the clock in power-down
  // A kit cell, so synthesis keeps it and no flop's clock pin toggles in SLEEP.
  sky130_fd_sc_hd__and2b_1 clock_gate (
    .A_N(PD),
    .B  (CLK),
    .X  (clk_gated)
  );

  // Synchronise the release of PD
  // PD sets both flops, so a short first edge after release finds sync[1] with D equal to Q.
  always_ff @(posedge clk_gated or posedge PD)
    if (PD) sync <= 2'b11;
    else    sync <= {sync[0], PD};

  // Count out BIAS and SETTLE
  // BIAS lasts 10 clocks so vbn has charged every gate on it from the reference before the
  // source switches close, and SETTLE 8 clocks so the common mode has settled before READY.
  always_ff @(posedge clk_gated or posedge PD)
    if (PD) begin
      count  <= '0;
      amp_en <= 1'b0;
      READY  <= 1'b0;
    end else if (!sync[1] && !READY) begin
      count <= count + 5'd1;
      if (count == 5'd9)  amp_en <= 1'b1;
      if (count == 5'd17) READY  <= 1'b1;
    end

  // Decode outputs
  // RST reaches rst_int through gates only, so the host reset phase is not delayed by a clock.
  assign bias_en = !sync[1];
  assign rst_int = RST | !READY;

endmodule
