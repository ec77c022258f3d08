// Reset test of ridge_cal for Icarus, counting outputs that are ever unknown once RST_N is low.
`timescale 1ns/100ps

module ridge_cal_reset_tb;

  localparam int COLUMNS = 16;
  localparam int BITS = 6;
  localparam int OUTPUTS = 2 + COLUMNS * BITS;
  localparam real PERIOD = 5.0;
  localparam real SAMPLE = 0.5;

  // One copy meets the reset with its clock stopped low, the other with it stopped high.
  logic [1:0]          clk = 2'b10;
  logic                rst_n = 1'bx;
  logic [COLUMNS-1:0]  decision = 'x;
  logic                clock_running = 1'b0;
  logic                sampling = 1'b0;
  logic [OUTPUTS-1:0]  outputs [2];
  logic [OUTPUTS-1:0]  seen_unknown [2];

  for (genvar k = 0; k < 2; k++) begin : g_copy
    ridge_cal dut (
      .clk      (clk[k]),
      .rst_n    (rst_n),
      .decision (decision),
      .cal      (outputs[k][OUTPUTS-1]),
      .cal_done (outputs[k][OUTPUTS-2]),
      .trim     (outputs[k][OUTPUTS-3:0])
    );
  end

  // CLOCKS
  always begin
    #(PERIOD / 2);
    if (clock_running) clk = ~clk;
  end

  // SAMPLES
  // Each word is copied out first, because Icarus misreads a bit of an array word under two variable indices.
  logic [OUTPUTS-1:0] word;

  always begin
    #(SAMPLE);
    if (sampling)
      for (int k = 0; k < 2; k++) begin
        word = outputs[k];
        for (int i = 0; i < OUTPUTS; i++)
          if ($isunknown(word[i])) seen_unknown[k][i] = 1'b1;
      end
  end

  // A plain pattern stands in for the latches once the reset is released.
  task automatic release_reset();
    @(posedge clk[0]);
    #(PERIOD * 0.75);
    rst_n = 1'b1;
    decision = 16'h6c93;
  endtask

  // RUN
  int unknowns = 0;

  initial begin
    seen_unknown[0] = '0;
    seen_unknown[1] = '0;

    #1.0;
    rst_n = 1'b0;
    #0.1;
    sampling = 1'b1;
    #20.0;

    clock_running = 1'b1;
    #(PERIOD * 6);
    release_reset();
    #(PERIOD * 30);

    #1.7;
    rst_n = 1'b0;
    decision = 'x;
    #(PERIOD * 5);
    release_reset();
    #(PERIOD * 30);

    for (int k = 0; k < 2; k++)
      for (int i = 0; i < OUTPUTS; i++)
        if (seen_unknown[k][i]) unknowns++;
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
