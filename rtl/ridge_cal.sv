// Start-up trim search for the sixteen sense latches, one successive-approximation register per column.
`timescale 1ns/100ps

module ridge_cal #(
  parameter int COLUMNS = 16,
  parameter int BITS = 6
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic [COLUMNS-1:0]        decision,  // Q, 1 where the trip point lies above the threshold
  output logic                      cal,
  output logic                      cal_done,
  output logic [COLUMNS*BITS-1:0]   trim       // column c owns trim[BITS*c +: BITS]
);

  localparam logic [$clog2(BITS)-1:0] TOP_BIT  = $clog2(BITS)'(BITS - 1);
  localparam logic [BITS-1:0]         MID_CODE = BITS'(1) << (BITS - 1);

  // RESET RELEASE
  logic [1:0] rst_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};

  // CLOCK GATE
  // The enable latch is open while CLK is low, so the gated clock never gives a short pulse.
  logic done_q;
  logic gclk;

`ifdef SYNTHESIS
  // The flow maps OPENROAD_CLKGATE onto sky130_fd_sc_hd__dlclkp, and only with OPENROAD_CLKGATE
  // defined. Without it the stock map ties GCK to CK and the clock never stops.
  OPENROAD_CLKGATE clock_gate (.CK(clk), .E(!done_q), .GCK(gclk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = !done_q;

  assign gclk = clk & enable_latched;
`endif

  // SEARCH
  // A bit takes two rising edges: the first fires the latch on the trial code, the second samples its decision.
  logic [BITS-1:0]  code_next [COLUMNS];
  logic [$clog2(BITS)-1:0] bit_index;
  logic             sample_phase;
  logic             search_done;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      bit_index    <= TOP_BIT;
      sample_phase <= 1'b0;
      search_done  <= 1'b0;
      for (int c = 0; c < COLUMNS; c++) code_next[c] <= MID_CODE;
    end else if (rst_sync[1] && !search_done) begin
      sample_phase <= !sample_phase;
      if (sample_phase) begin
        for (int c = 0; c < COLUMNS; c++) begin
          if (decision[c]) code_next[c][bit_index] <= 1'b0;
          if (bit_index != 0) code_next[c][bit_index - 1'b1] <= 1'b1;
        end
        if (bit_index == 0) search_done <= 1'b1;
        else bit_index <= bit_index - 1'b1;
      end
    end
  end

  // OUTPUTS
  // Codes, CAL and CAL_DONE change on the falling edge, never under a firing latch.
  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      done_q <= 1'b0;
      for (int c = 0; c < COLUMNS; c++) trim[BITS*c +: BITS] <= MID_CODE;
    end else begin
      done_q <= search_done;
      for (int c = 0; c < COLUMNS; c++) trim[BITS*c +: BITS] <= code_next[c];
    end
  end

  assign cal      = !done_q;
  assign cal_done = done_q;

endmodule
