// Flat vectors around ridge_cal for ngspice's d_cosim under Icarus.
`timescale 1ns/100ps

// The Icarus shim reports an error when ngspice steps back by more than one time
// precision after an event, and a rejected analog step goes back a few picoseconds,
// so the precision here is 100 ps.
//
// d_cosim takes the ports in declared order and the bits of each left to right, so the
// ranges ascend and pin k of a port is bit k. Icarus hangs ngspice on an output port wider
// than 64 bits, so the trim code leaves in three ports of 32.
module ridge_cal_cosim (
  input  logic [0:17] inputs,     // CLK, RST_N, Q[0] .. Q[15]
  output logic [0:1]  status,     // CAL, CAL_DONE
  output logic [0:31] trim_low,   // TRIM[0] .. TRIM[31]
  output logic [0:31] trim_mid,   // TRIM[32] .. TRIM[63]
  output logic [0:31] trim_high   // TRIM[64] .. TRIM[95]
);

  logic [15:0] decision;
  logic [95:0] trim;

  for (genvar k = 0; k < 16; k++) begin : g_decision
    assign decision[k] = inputs[2 + k];
  end

  for (genvar k = 0; k < 32; k++) begin : g_trim
    assign trim_low[k]  = trim[k];
    assign trim_mid[k]  = trim[32 + k];
    assign trim_high[k] = trim[64 + k];
  end

  ridge_cal calibration (
    .clk      (inputs[0]),
    .rst_n    (inputs[1]),
    .decision (decision),
    .cal      (status[0]),
    .cal_done (status[1]),
    .trim     (trim)
  );

endmodule
