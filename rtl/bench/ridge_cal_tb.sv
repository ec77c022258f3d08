// Self-checking testbench of ridge_cal with a behavioural model of the sixteen sense latches.
`timescale 1ns/100ps

module ridge_cal_tb;

  localparam int COLUMNS = 16;
  localparam int BITS = 6;
  localparam int CODES = 1 << BITS;
  localparam int MID_CODE = CODES / 2;
  localparam real PERIOD = 5.0;
  localparam real LATCH_DELAY = 1.3;   // slice decision time, SAE to Q, above the slowest corner's
  localparam int DONE_CYCLES = 16;
  localparam int HOLD_CYCLES = 24;
  localparam int RANDOM_SEARCHES = 48;
  localparam int REPORT_LIMIT = 20;

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b0;
  logic [COLUMNS-1:0]      decision = '0;
  logic                    cal;
  logic                    cal_done;
  logic [COLUMNS*BITS-1:0] trim;

  ridge_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .decision (decision),
    .cal      (cal),
    .cal_done (cal_done),
    .trim     (trim)
  );

  always #(PERIOD / 2) clk = !clk;

  // RANDOM NUMBERS
  // A xorshift of our own, so Icarus and Verilator draw the same cases.
  int unsigned random_state = 32'h5eed_0ca1;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic int random_between(int low, int high);
    return low + int'(next_random() % $unsigned(high - low + 1));
  endfunction

  // LATCH MODEL
  // The trip point moves up by one step per code. Q is 1 where it lies above the threshold.
  int offset_uv [COLUMNS];   // trip point at the mid-code, above the threshold when positive
  int step_uv [COLUMNS];

  function automatic int trip_uv(int column, int code);
    return offset_uv[column] + step_uv[column] * (code - MID_CODE);
  endfunction

  function automatic logic trips_above(int column, int code);
    return trip_uv(column, code) > 0;
  endfunction

  function automatic int code_of(int column);
    return int'(trim[BITS*column +: BITS]);
  endfunction

  // Once CAL falls the latches read data, here a pattern that flips every decision each cycle.
  logic [COLUMNS-1:0] fired;
  logic [COLUMNS-1:0] read_pattern = 16'h5a3c;

  always @(posedge clk) begin
    read_pattern = ~read_pattern;
    for (int c = 0; c < COLUMNS; c++)
      fired[c] = cal ? trips_above(c, code_of(c)) : read_pattern[c];
    #(LATCH_DELAY) decision = fired;
  end

  // EXPECTED CODE
  // A monotone comparator leaves the search on the highest code whose trip point is not above the
  // threshold, or on code 0 where every code trips above it.
  function automatic int expected_code(int column);
    int code = 0;
    for (int t = 1; t < CODES; t++)
      if (!trips_above(column, t)) code = t;
    return code;
  endfunction

  // CHECKS
  int failures = 0;
  int searches = 0;
  int slowest_cycles = 0;

  task automatic fail(string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %0t ns: %s", $time, message);
  endtask

  task automatic check_reset_state(string label);
    if (cal !== 1'b1 || cal_done !== 1'b0) fail($sformatf("%s: cal %b, cal_done %b in reset", label, cal, cal_done));
    for (int c = 0; c < COLUMNS; c++)
      if (trim[BITS*c +: BITS] !== BITS'(MID_CODE))
        fail($sformatf("%s: column %0d holds code %0d in reset", label, c, code_of(c)));
  endtask

  // GATED CLOCK EDGES
  int gated_edges = 0;

  always @(posedge dut.gclk) gated_edges++;

  // CASES
  task automatic random_steps();
    for (int c = 0; c < COLUMNS; c++) step_uv[c] = 2 * random_between(1250, 2000);
  endtask

  task automatic random_offsets(int span_uv);
    for (int c = 0; c < COLUMNS; c++) offset_uv[c] = random_between(-span_uv, span_uv);
  endtask

  // Offsets that put the trip point exactly on the threshold at a chosen code, moved by nudge_uv.
  task automatic boundary_offsets(int first_code, int nudge_uv);
    for (int c = 0; c < COLUMNS; c++) begin
      int code = (first_code + 4 * c + (c > 7 ? 1 : 0)) % CODES;
      if (c == 0) code = 0;
      if (c == COLUMNS - 1) code = CODES - 1;
      offset_uv[c] = step_uv[c] * (MID_CODE - code) + nudge_uv;
    end
  endtask

  // Offsets past the ends of the trim span, alternating in sign.
  task automatic saturating_offsets();
    for (int c = 0; c < COLUMNS; c++)
      case (c % 4)
        0: offset_uv[c] = step_uv[c] * MID_CODE + 1 + random_between(0, 400000);
        1: offset_uv[c] = -step_uv[c] * (MID_CODE - 1) - 1 - random_between(0, 400000);
        2: offset_uv[c] = 1000000;
        default: offset_uv[c] = -1000000;
      endcase
  endtask

  // SEARCH
  // Releases RST_N release_ns after a rising edge, waits for CAL_DONE, then checks every code and
  // that the codes hold and the gated clock stays still while the latches keep firing.
  task automatic search(string label, real release_ns);
    int expected [COLUMNS];
    logic [COLUMNS*BITS-1:0] final_trim;
    real release_time;
    real done_time;
    int cycles;

    searches++;
    for (int c = 0; c < COLUMNS; c++) expected[c] = expected_code(c);

    @(posedge clk);
    #(release_ns);
    check_reset_state(label);
    rst_n = 1'b1;
    release_time = $realtime;

    done_time = -1.0;
    for (int edge_count = 0; edge_count < 2 * DONE_CYCLES + 8; edge_count++) begin
      @(clk);
      #0.1;
      if (cal_done === 1'b1) begin
        done_time = $realtime;
        break;
      end
      if (cal !== 1'b1) fail($sformatf("%s: cal %b before CAL_DONE", label, cal));
    end

    if (done_time < 0.0) begin
      fail($sformatf("%s: no CAL_DONE within %0d cycles", label, DONE_CYCLES + 4));
    end else begin
      cycles = int'($ceil((done_time - release_time) / PERIOD));
      if (cycles > slowest_cycles) slowest_cycles = cycles;
      if (cycles > DONE_CYCLES) fail($sformatf("%s: CAL_DONE after %0d cycles", label, cycles));
    end

    for (int c = 0; c < COLUMNS; c++)
      if (code_of(c) != expected[c])
        fail($sformatf("%s: column %0d ends on code %0d, expected %0d (offset %0d uV, step %0d uV)",
                       label, c, code_of(c), expected[c], offset_uv[c], step_uv[c]));

    final_trim = trim;
    gated_edges = 0;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      #0.1;
      if (trim !== final_trim) fail($sformatf("%s: codes moved after CAL_DONE", label));
      if (cal !== 1'b0 || cal_done !== 1'b1) fail($sformatf("%s: cal %b, cal_done %b after CAL_DONE", label, cal, cal_done));
    end
    if (gated_edges != 0) fail($sformatf("%s: %0d gated clock edges after CAL_DONE", label, gated_edges));

    #1.0;
    rst_n = 1'b0;
    #0.1;
    check_reset_state(label);
  endtask

  // Asserts RST_N stop_cycles into a search, then runs a fresh search on new offsets.
  task automatic interrupted_search(string label, int stop_cycles, real stop_ns);
    @(posedge clk);
    #1.25;
    rst_n = 1'b1;
    repeat (stop_cycles) @(posedge clk);
    #(stop_ns);
    if (cal_done !== 1'b0) fail($sformatf("%s: CAL_DONE before the reset", label));
    rst_n = 1'b0;
    #0.1;
    check_reset_state({label, " after the reset"});
    random_offsets(90000);
    repeat (2) @(posedge clk);
    search({label, ", fresh search"}, 3.75);
  endtask

  // RUN
  initial begin
    repeat (3) @(posedge clk);

    random_steps();
    boundary_offsets(0, 0);
    search("boundary codes, exact", 3.75);
    boundary_offsets(2, 0);
    search("boundary codes, exact, shifted", 0.3);
    boundary_offsets(0, 1);
    search("boundary codes, 1 uV above", 3.75);
    boundary_offsets(1, -1);
    search("boundary codes, 1 uV below", 2.0);

    random_steps();
    saturating_offsets();
    search("past the trim span", 3.75);
    random_steps();
    saturating_offsets();
    search("past the trim span, new steps", 4.7);

    for (int n = 0; n < 4; n++) begin
      random_steps();
      random_offsets(90000);
      interrupted_search($sformatf("reset in search %0d", n), 3 + 3 * n, n % 2 == 0 ? 0.6 : 3.1);
    end

    for (int n = 0; n < RANDOM_SEARCHES; n++) begin
      random_steps();
      random_offsets(n % 4 == 0 ? 150000 : 90000);
      search($sformatf("random %0d", n), n % 3 == 0 ? 3.75 : 1.0 + 0.5 * (n % 6));
    end

    $display("searches %0d, slowest CAL_DONE %0d cycles after release", searches, slowest_cycles);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(PERIOD * 20000);
    $display("watchdog: the bench did not finish");
    $fatal(1);
  end

endmodule
