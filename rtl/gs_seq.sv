// Wake-up sequencer

module gs_seq (
  input  logic CLK,
  input  logic PD,
  input  logic STBY,
  input  logic RST,
  output logic bias_en,
  output logic amp_en,
  output logic rst_int,
  output logic READY
);

  localparam int BIAS_EDGES = 10;
  localparam int SETTLE_EDGES = 8;
  localparam int STBY_SETTLE_EDGES = 4;
  localparam int LONGEST_SETTLE =
    SETTLE_EDGES > STBY_SETTLE_EDGES ? SETTLE_EDGES : STBY_SETTLE_EDGES;
  localparam int BIAS_WIDTH = $clog2(BIAS_EDGES + 1);
  localparam int SETTLE_WIDTH = LONGEST_SETTLE > 1 ? $clog2(LONGEST_SETTLE) : 1;

  logic                    clk_gated;
  logic                    hold;
  logic [1:0]              sync;
  logic [1:0]              stby_sync;
  logic [BIAS_WIDTH-1:0]   bias_count;
  logic                    bias_ending;
  logic                    bias_done;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic                    full_settle;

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

  // Synchronise the release of standby
  // PD holds this pair set as well, so STBY has no effect in power-down and a wake with STBY low
  // releases both pairs on the same edges.
  assign hold = PD | STBY;

  always_ff @(posedge clk_gated or posedge hold)
    if (hold) stby_sync <= 2'b11;
    else      stby_sync <= {stby_sync[0], STBY};

  // Count out BIAS
  // STBY never stops this count, so the bias lines get their 10 clocks even if it rises in BIAS.
  always_ff @(posedge clk_gated or posedge PD)
    if (PD)
      bias_count <= '0;
    else if (!sync[1] && !bias_done)
      bias_count <= bias_count + 1'b1;

  assign bias_ending = bias_count == BIAS_WIDTH'(BIAS_EDGES - 1);
  assign bias_done = bias_count == BIAS_WIDTH'(BIAS_EDGES);

  // Enable the amplifier and count out SETTLE
  // STBY clears these flops at once. While stby_sync is set their D inputs equal the cleared
  // values, so the release of hold needs no synchroniser of its own. SETTLE is shorter when
  // amp_en rises after BIAS has ended, because the bias lines have settled by then.
  always_ff @(posedge clk_gated or posedge hold)
    if (hold) begin
      amp_en       <= 1'b0;
      full_settle  <= 1'b0;
      settle_count <= '0;
      READY        <= 1'b0;
    end else if (!amp_en) begin
      if (!stby_sync[1] && (bias_ending || bias_done)) begin
        amp_en      <= 1'b1;
        full_settle <= bias_ending;
      end
    end else if (!READY) begin
      settle_count <= settle_count + 1'b1;
      if (settle_count == SETTLE_WIDTH'((full_settle ? SETTLE_EDGES : STBY_SETTLE_EDGES) - 1))
        READY <= 1'b1;
    end

  // Decode outputs
  // RST reaches rst_int through gates only, so the host reset phase is not delayed by a clock.
  assign bias_en = !sync[1];
  assign rst_int = RST | !READY;

endmodule
