// Flat vectors around ridge_cal for ngspice's d_cosim under Verilator.
`timescale 1ns/100ps

// The shim takes the ports as Verilator lists them, which is the declared order here, and
// pin k of a port is bit msb - k, so the ranges descend from the first pin. The shim sets
// and reads bits through int shifts, so no port is wider than 32. The file ends in .v
// because ngspice's vlnggen names its library after the first .v argument.
module ridge_cal_vl (
  input  logic [17:0] in_pins,          // CLK, RST_N, Q[0] .. Q[15] from bit 17 down
  output logic [1:0]  out_a_status,     // CAL, CAL_DONE from bit 1 down
  output logic [31:0] out_b_trim_low,   // TRIM[0] .. TRIM[31] from bit 31 down
  output logic [31:0] out_c_trim_mid,   // TRIM[32] .. TRIM[63] from bit 31 down
  output logic [31:0] out_d_trim_high   // TRIM[64] .. TRIM[95] from bit 31 down
);

  logic [15:0] decision;
  logic [95:0] trim;

  for (genvar k = 0; k < 16; k++) begin : g_decision
    assign decision[k] = in_pins[15 - k];
  end

  for (genvar k = 0; k < 32; k++) begin : g_trim
    assign out_b_trim_low[31 - k]  = trim[k];
    assign out_c_trim_mid[31 - k]  = trim[32 + k];
    assign out_d_trim_high[31 - k] = trim[64 + k];
  end

  ridge_cal calibration (
    .clk      (in_pins[17]),
    .rst_n    (in_pins[16]),
    .decision (decision),
    .cal      (out_a_status[1]),
    .cal_done (out_a_status[0]),
    .trim     (trim)
  );

endmodule
