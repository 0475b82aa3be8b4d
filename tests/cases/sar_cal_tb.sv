`timescale 1ns/1ps

module sar_cal_tb;

  localparam int PERIOD          = 100;  // 10 MHz
  localparam int INPUT_SKEW      = 30;   // inputs change this long after a rising edge
  localparam int LATENCY         = 3;    // edges from cal_en to the first calibration cycle
  localparam int SCHEDULE_CYCLES = 46;   // first calibration cycle to the first cal_done cycle
  localparam int LIMIT_CYCLES    = 50;   // 5 us at 10 MHz
  localparam int DECISION_DELAY  = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cal_en;
  logic       comp;
  logic       cal;
  logic       equalize;
  logic       strobe;
  logic [5:0] trim;
  logic       cal_done;

  sar_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .cal_en   (cal_en),
    .comp     (comp),
    .cal      (cal),
    .equalize (equalize),
    .strobe   (strobe),
    .trim     (trim),
    .cal_done (cal_done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  // The decision is valid only from the strobe until the edge that ends it.
  // Outside that window comp is X, so a decision taken in any other cycle
  // turns trim unknown and is caught by the monitor.
  int target = 0;

  always @(posedge strobe) comp <= #(DECISION_DELAY) (trim > target);
  always @(negedge strobe) comp <= #1 1'bx;

  // BOOKKEEPING
  int    passed = 0;
  int    failed = 0;
  int    errors = 0;
  int    case_start_errors;
  string case_name;

  task automatic error(input string message);
    errors++;
    if (errors - case_start_errors <= 5)
      $display("  %s: %s at %0t ns", case_name, message, $time);
  endtask

  task automatic begin_case(input string name);
    case_name         = name;
    case_start_errors = errors;
  endtask

  task automatic end_case;
    if (errors == case_start_errors) begin
      passed++;
      $display("PASS %s", case_name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", case_name, errors - case_start_errors);
    end
  endtask

  // OUTPUT MONITOR
  bit      monitor_on = 1'b0;
  int      unknown_count = 0;
  realtime last_clock_edge = -1.0;
  realtime last_reset_edge = -1.0;

  always @(posedge clk) last_clock_edge = $realtime;
  always @(negedge rst_n) last_reset_edge = $realtime;

  always @(negedge clk)
    if (monitor_on) begin
      if ((^{cal, equalize, strobe, trim, cal_done}) === 1'bx) begin
        unknown_count++;
        error($sformatf("unknown output cal=%b equalize=%b strobe=%b trim=%b cal_done=%b",
                        cal, equalize, strobe, trim, cal_done));
      end
      if (strobe === 1'b1 && equalize !== 1'b0)
        error("strobe while equalize is high");
      if (strobe === 1'b1 && cal !== 1'b1)
        error("strobe outside calibration");
    end

  // Registered outputs move only on a rising clock edge or on reset.
  always @(cal or equalize or strobe or trim or cal_done)
    if (monitor_on && $realtime != last_clock_edge && $realtime != last_reset_edge)
      error("output changed between clock edges");

  // EXPECTED SCHEDULE
  // Packed as {cal, equalize, strobe, cal_done, trim}. Each bit has an equalized trial,
  // longer for the larger steps of bits 4 to 1, then two integrating cycles with the strobe in
  // the second.
  function automatic int trial_cycles(input int bit_index);
    case (bit_index)
      4:       return 7;
      3:       return 6;
      2:       return 5;
      1:       return 4;
      default: return 3;
    endcase
  endfunction

  function automatic logic [9:0] expected_outputs(input int cycle, input int code);
    int start;
    int length;
    int phase;
    logic [5:0] upper;

    if (cycle < 5)
      return {4'b1100, 6'b100000};
    start = 5;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      length = trial_cycles(bit_index) + 2;
      if (cycle < start + length) begin
        phase = cycle - start;
        upper = 6'(code) & ~6'((1 << (bit_index + 1)) - 1);
        return {1'b1, phase < trial_cycles(bit_index), phase == length - 1, 1'b0, upper | 6'(1 << bit_index)};
      end
      start += length;
    end
    if (cycle == start)
      return {4'b0000, 6'(code)};
    return {4'b0001, 6'(code)};
  endfunction

  function automatic string show(input logic [9:0] outputs);
    return $sformatf("cal=%b equalize=%b strobe=%b cal_done=%b trim=%b",
                     outputs[9], outputs[8], outputs[7], outputs[6], outputs[5:0]);
  endfunction

  // Called just after the edge plus skew at which the start event (a cal_en
  // rise or a reset release) happened. Until the synchronizer has passed the
  // event, the outputs must equal the held value unless check_held is clear.
  task automatic check_schedule(input int code, input bit check_held, input logic [9:0] held);
    logic [9:0] actual;
    logic [9:0] expected;
    int         done_edge = 0;
    int         strobes = 0;

    for (int edges = 1; edges <= LATENCY + SCHEDULE_CYCLES + 2; edges++) begin
      @(posedge clk);
      #1;
      actual = {cal, equalize, strobe, cal_done, trim};
      if (edges >= LATENCY) begin
        expected = expected_outputs(edges - LATENCY, code);
        if (actual !== expected)
          error($sformatf("edge %0d: got %s, expected %s", edges, show(actual), show(expected)));
        if (actual[7] === 1'b1)
          strobes++;
      end else if (check_held && actual !== held) begin
        error($sformatf("edge %0d: got %s, expected %s", edges, show(actual), show(held)));
      end
      if (done_edge == 0 && cal_done === 1'b1)
        done_edge = edges;
    end

    if (done_edge == 0)
      error("cal_done never rose");
    else if (done_edge > LIMIT_CYCLES)
      error($sformatf("cal_done after %0d cycles, limit %0d", done_edge, LIMIT_CYCLES));
    if (trim !== 6'(code))
      error($sformatf("final trim %0d, expected %0d", trim, code));
    if (strobes != 6)
      error($sformatf("%0d strobe cycles, expected 6", strobes));
  endtask

  // STIMULUS HELPERS
  task automatic skew_after_edge;
    @(posedge clk);
    #(INPUT_SKEW);
  endtask

  task automatic lower_cal_en;
    if (cal_en !== 1'b0) begin
      skew_after_edge();
      cal_en = 1'b0;
      repeat (3) @(posedge clk);
    end
  endtask

  // Raises cal_en from idle or done, or in the middle of a search when
  // restarting is set.
  task automatic calibrate(input int code, input bit restarting = 1'b0);
    logic [9:0] held;
    lower_cal_en();
    target = code;
    skew_after_edge();
    held   = {cal, equalize, strobe, cal_done, trim};
    cal_en = 1'b1;
    check_schedule(code, !restarting, held);
  endtask

  task automatic check_held(input int cycles, input logic [9:0] expected, input string state);
    logic [9:0] actual;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      actual = {cal, equalize, strobe, cal_done, trim};
      if (actual !== expected)
        error($sformatf("%s: got %s, expected %s", state, show(actual), show(expected)));
    end
  endtask

  task automatic check_reset_values(input string when);
    if ({cal, equalize, strobe, cal_done, trim} !== {4'b1100, 6'b100000})
      error($sformatf("%s: got %s", when, show({cal, equalize, strobe, cal_done, trim})));
  endtask

  // CASES
  // Ends of the range, the major carry, and codes beside the bit-1, bit-2,
  // bit-3 and bit-4 thresholds. The list is a flat vector because Icarus 12
  // has no array parameters.
  localparam int          DIRECTED       = 14;
  localparam logic [0:83] DIRECTED_CODES =
    {6'd0, 6'd63, 6'd31, 6'd32, 6'd1, 6'd2, 6'd3, 6'd4, 6'd7, 6'd8, 6'd15, 6'd16, 6'd47, 6'd48};

  initial begin
    rst_n  = 1'b0;
    cal_en = 1'b0;

    begin_case("reset before the first clock");
    #1;
    check_reset_values("at 1 ns");
    end_case();

    begin_case("reset held over clocks, cal high");
    @(posedge clk);
    monitor_on = 1'b1;
    repeat (4) begin
      @(negedge clk);
      check_reset_values("in reset");
    end
    end_case();

    begin_case("idle after release");
    skew_after_edge();
    rst_n = 1'b1;
    check_held(10, {4'b0000, 6'b100000}, "idle");
    end_case();

    for (int i = 0; i < DIRECTED; i++) begin
      begin_case($sformatf("code %0d", DIRECTED_CODES[6 * i +: 6]));
      calibrate(DIRECTED_CODES[6 * i +: 6]);
      end_case();
    end

    begin_case("all 64 codes");
    for (int code = 0; code < 64; code++)
      calibrate(code);
    end_case();

    begin_case("done holds with cal_en high");
    calibrate(45);
    check_held(12, {4'b0001, 6'd45}, "done, cal_en high");
    end_case();

    begin_case("done holds with cal_en low");
    lower_cal_en();
    check_held(12, {4'b0001, 6'd45}, "done, cal_en low");
    end_case();

    begin_case("second cal_en edge restarts after done");
    calibrate(45);
    calibrate(18);
    end_case();

    begin_case("cal_en edge restarts during a search");
    lower_cal_en();
    target = 54;
    skew_after_edge();
    cal_en = 1'b1;
    repeat (20) @(posedge clk);
    if (cal !== 1'b1)
      error("first search not running at the restart");
    calibrate(9, 1'b1);
    end_case();

    begin_case("asynchronous reset during a search");
    lower_cal_en();
    target = 21;
    skew_after_edge();
    cal_en = 1'b1;
    repeat (25) @(posedge clk);
    #40;
    rst_n = 1'b0;
    #1;
    check_reset_values("1 ns after reset");
    repeat (3) begin
      @(negedge clk);
      check_reset_values("in reset");
    end
    cal_en = 1'b0;
    skew_after_edge();
    rst_n = 1'b1;
    check_held(8, {4'b0000, 6'b100000}, "idle after reset");
    end_case();

    begin_case("cal_en high through reset starts a search");
    skew_after_edge();
    rst_n  = 1'b0;
    #10;
    cal_en = 1'b1;
    target = 26;
    repeat (3) @(posedge clk);
    check_reset_values("in reset with cal_en high");
    #(INPUT_SKEW);
    rst_n = 1'b1;
    check_schedule(26, 1'b1, {4'b0000, 6'b100000});
    end_case();

    begin_case("no unknown outputs from the first clock");
    if (unknown_count != 0)
      error($sformatf("%0d cycles with unknown outputs, listed above", unknown_count));
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "sar_cal_tb: %0d cases failed", failed);
    $finish;
  end

  // A hung bench fails instead of running on.
  initial begin
    #(PERIOD * 20000);
    $display("FAIL bench timed out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "sar_cal_tb: timed out");
  end

endmodule
