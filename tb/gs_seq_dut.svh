// Sequencer under test

  logic CLK;
  logic PD;
  logic STBY;
  logic RST;
  bit clock_on;
  wire bias_en;
  wire amp_en;
  wire rst_int;
  wire READY;

  gs_seq dut (
    .CLK    (CLK),
    .PD     (PD),
    .STBY   (STBY),
    .RST    (RST),
    .bias_en(bias_en),
    .amp_en (amp_en),
    .rst_int(rst_int),
    .READY  (READY)
  );
