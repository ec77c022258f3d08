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

  localparam logic [BITS-1:0] MID_CODE = BITS'(1) << (BITS - 1);

  // RESET RELEASE
  logic       gclk;
  logic [1:0] rst_sync;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) rst_sync <= '0;
    else        rst_sync <= {rst_sync[0], 1'b1};

  // CLOCK GATE
  // The enable latch is open while CLK is low, so the gated clock never gives a short pulse.
  logic done_q;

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
  logic [COLUMNS-1:0] decision_q;
  logic [BITS-1:0]    bits_done;     // bits already decided, filled from the top
  logic [BITS-1:0]    trial;         // one-hot, the bit on trial
  logic [BITS-1:0]    applied;       // the bit on trial for the fall after a sample, else 0
  logic               sample_phase;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      decision_q   <= '0;
      bits_done    <= '0;
      applied      <= '0;
      sample_phase <= 1'b0;
    end else if (rst_sync[1]) begin
      sample_phase <= !sample_phase;
      if (sample_phase) begin
        decision_q <= decision;
        applied    <= trial;
      end else begin
        applied    <= '0;
        if (|applied) bits_done <= {1'b1, bits_done[BITS-1:1]};
      end
    end
  end

  // The pointer is a thermometer of reset flops. A down counter from the top bit needs set flops
  // and an adder, and missed the half cycle to the codes at the slow corner.
  assign trial = {1'b1, bits_done[BITS-1:1]} & ~bits_done;

  // CODES
  // The codes are held as their difference from the mid-code, so every code flop resets to 0. A set
  // flop on the falling edge maps onto a slower set flop behind a clock inverter.
  logic [BITS-1:0] code [COLUMNS];
  logic [BITS-1:0] code_flipped [COLUMNS];  // code ^ MID_CODE
  logic            last_trial;

  function automatic logic [BITS-1:0] next_code(logic [BITS-1:0] current, logic high, logic [BITS-1:0] on_trial);
    next_code = current | (on_trial >> 1);
    for (int k = 0; k < BITS; k++)
      if (high && on_trial[k]) next_code[k] = 1'b0;
  endfunction

  for (genvar c = 0; c < COLUMNS; c++) begin : g_code
    assign code[c] = code_flipped[c] ^ MID_CODE;
    assign trim[BITS*c +: BITS] = code[c];
  end

  // Codes change on the falling edge, never under a firing latch.
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) begin
      for (int c = 0; c < COLUMNS; c++) code_flipped[c] <= '0;
      last_trial <= 1'b0;
    end else begin
      // With applied at 0 the update leaves every code as it is, so the 96 flops need no enable.
      for (int c = 0; c < COLUMNS; c++) code_flipped[c] <= next_code(code[c], decision_q[c], applied) ^ MID_CODE;
      if (sample_phase && trial[0]) last_trial <= 1'b1;
    end

  // STATUS
  // done_q is left on the free-running clock to keep the gated tree's delay out of CAL. After
  // CAL_DONE it draws 7.0 uW at ss_100C_1v60 and 10.3 uW at ff_n40C_1v95 (report_power on the
  // routed flow). It takes last_trial a cycle after the gated fall that set it, so the gated tree
  // is off this path as well.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) done_q <= 1'b0;
    else        done_q <= last_trial;

  assign cal      = !done_q;
  assign cal_done = done_q;

endmodule
