// Self-checking testbench of trim_sar on the dark detector pair model

`timescale 1ns / 1ps

module sar_bench;

  localparam real StepNs = 5.0;
  localparam real DacStepV = 1.5e-3;
  localparam int SearchLimit = 600;
  localparam time SearchNs = 46750;

  // The dark detectors settle to their targets within each 1 us reset and
  // never droop below them, and the comparator has no offset, so a decision
  // only goes wrong for an offset within float rounding of a code edge. We
  // allow 20 uV on the residual and keep every offset at least 50 uV from an
  // edge, where the 8 us window still gives a 1.6 mV ramp.
  localparam real ToleranceV = 20e-6;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'b1;
  logic trim_start = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic code_load = 1'b0;
  logic agc_hold = 1'b0;

  logic [4:0] dac, trim_code;
  logic half, int_rst, stb, trim, trim_done, trim_error;
  wire dec;

  real injected = 0.0;
  real no_tap = 0.0;
  real vmid = 1.815;
  real det_s, det_r, dac_offset, vint, vctl;

  // injected offsets in mV
  // The pairs 0.7/0.8, -0.7/-0.8, 21.7/21.8 and -23.2/-23.3 mV sit 50 uV
  // either side of a rounding edge.
  real offsets_mv[20] = '{-30.0, -24.0, -23.3, -23.2, -20.0, -10.0, -3.0, -0.8, -0.7, 0.0,
                          0.4, 0.7, 0.8, 2.0, 10.0, 20.0, 21.7, 21.8, 23.0, 30.0};

  int failures = 0;
  int reset_unknowns = 0;

  // clock
  // It stays low until the reset test has looked at the outputs.
  initial begin
    wait (clock_on);
    forever #50 clk = ~clk;
  end

  // analog side
  kb_dac offset_dac (.code(dac), .half(half), .offset(dac_offset));
  kb_detector #(.StepNs(StepNs)) det_sig (.tap(no_tap), .offset(injected), .det(det_s));
  kb_detector #(.StepNs(StepNs)) det_ref (.tap(no_tap), .offset(dac_offset), .det(det_r));
  kb_integrator #(.StepNs(StepNs)) integrator (
      .det_s(det_s), .det_r(det_r), .vmid(vmid), .gain_set(vmid), .rst(int_rst), .hold(agc_hold),
      .trim(trim), .vint(vint), .vctl(vctl));
  kb_comparator #(.StepNs(StepNs)) comparator (.vin(vint), .sample(int_rst), .strobe(stb), .dec(dec));

  // logic under test
  trim_sar dut (
      .clk(clk), .rst_n(rst_n), .trim_start(trim_start), .code_in(code_in), .code_load(code_load),
      .dec(dec), .dac(dac), .half(half), .int_rst(int_rst), .stb(stb), .trim(trim),
      .trim_done(trim_done), .trim_error(trim_error), .trim_code(trim_code));

  logic [16:0] outputs;
  assign outputs = {dac, half, int_rst, stb, trim, trim_done, trim_error, trim_code};

  // checks
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0d ns, %s", $time, what);
    end
  endtask

  task automatic expect_value(input string label, input string name, input logic [4:0] got,
                              input logic [4:0] want);
    check(got === want, $sformatf("%s: %s is %0d, expected %0d", label, name, got, want));
  endtask

  task automatic expect_reset_values(input string label);
    expect_value(label, "dac", dac, 5'd16);
    expect_value(label, "half", half, 1'b0);
    expect_value(label, "int_rst", int_rst, 1'b1);
    expect_value(label, "stb", stb, 1'b0);
    expect_value(label, "trim", trim, 1'b0);
    expect_value(label, "trim_done", trim_done, 1'b0);
    expect_value(label, "trim_error", trim_error, 1'b0);
    expect_value(label, "trim_code", trim_code, 5'd16);
  endtask

  function automatic int unknown_bits();
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  function automatic int rounded_code(input real offset);
    int code;
    code = $rtoi($floor(16.0 + offset / DacStepV + 0.5));
    if (code < 0) code = 0;
    if (code > 31) code = 31;
    return code;
  endfunction

  // stimulus
  task automatic pulse_start(input int cycles);
    @(negedge clk) trim_start = 1'b1;
    repeat (cycles) @(negedge clk);
    trim_start = 1'b0;
  endtask

  task automatic load_code(input logic [4:0] code);
    @(negedge clk) begin
      code_in = code;
      code_load = 1'b1;
    end
    repeat (3) @(negedge clk);
    code_load = 1'b0;
  endtask

  // One search from a two-cycle start pulse, watched every cycle
  task automatic run_search(input string label, output bit finished);
    time start_time, done_time;
    int cycle, strobes, reset_begin, window_begin;
    logic [4:0] code_before;
    bit started, stb_last, int_rst_last, half_ok, flags_ok, code_ok;

    finished = 1'b0;
    started = 1'b0;
    strobes = 0;
    reset_begin = -1;
    window_begin = -1;
    half_ok = 1'b1;
    flags_ok = 1'b1;
    code_ok = 1'b1;
    code_before = trim_code;

    @(negedge clk) trim_start = 1'b1;
    start_time = $time;
    stb_last = stb;
    int_rst_last = int_rst;

    for (cycle = 1; cycle <= SearchLimit; cycle++) begin
      @(posedge clk);
      #1;
      if (cycle == 2) trim_start = 1'b0;

      if (trim && !started) started = 1'b1;
      if (started && trim_done) begin
        done_time = $time - 1;
        finished = 1'b1;
        break;
      end
      if (!started) continue;

      if (trim && !half) half_ok = 1'b0;
      if (trim_done || trim_error) flags_ok = 1'b0;
      if (trim_code !== code_before) code_ok = 1'b0;

      if (int_rst && !int_rst_last) reset_begin = cycle;
      if (!int_rst && int_rst_last) begin
        window_begin = cycle;
        if (reset_begin >= 0)
          check(cycle - reset_begin == 10,
                $sformatf("%s: integrator reset of %0d cycles, expected 10", label, cycle - reset_begin));
      end
      if (stb && !stb_last) begin
        strobes++;
        check(!int_rst && cycle - window_begin == 80,
              $sformatf("%s: strobe %0d cycles into the window, expected 80", label, cycle - window_begin));
      end
      stb_last = stb;
      int_rst_last = int_rst;
    end
    trim_start = 1'b0;

    check(started, $sformatf("%s: the search never started", label));
    check(finished, $sformatf("%s: no trim_done within %0d cycles", label, SearchLimit));
    if (!finished) return;

    check(strobes == 5, $sformatf("%s: %0d strobes, expected 5", label, strobes));
    check(half_ok, $sformatf("%s: half low during the search", label));
    check(flags_ok, $sformatf("%s: trim_done or trim_error high during the search", label));
    check(code_ok, $sformatf("%s: trim_code changed before the end of the search", label));
    check(done_time - start_time >= SearchNs - 100 && done_time - start_time <= SearchNs + 100,
          $sformatf("%s: search took %0d ns, expected %0d", label, done_time - start_time, SearchNs));
    expect_value(label, "trim", trim, 1'b0);
    expect_value(label, "half", half, 1'b0);
    expect_value(label, "int_rst", int_rst, 1'b1);
    expect_value(label, "stb", stb, 1'b0);
    expect_value(label, "dac", dac, trim_code);
  endtask

  // One search at an injected offset, judged against the rounded code
  task automatic offset_case(input real offset);
    string label;
    bit finished;
    int want;
    real residual;

    label = $sformatf("offset %0.2f mV", offset * 1e3);
    injected = offset;
    run_search(label, finished);
    if (!finished) return;

    want = rounded_code(offset);
    repeat (2) @(negedge clk);
    expect_value(label, "trim_done", trim_done, 1'b1);
    expect_value(label, "trim_code", trim_code, want);
    expect_value(label, "dac", dac, want);
    if (want == 0 || want == 31) begin
      expect_value(label, "trim_error", trim_error, 1'b1);
    end else begin
      expect_value(label, "trim_error", trim_error, 1'b0);
      residual = dac_offset - injected;
      check(residual <= DacStepV / 2 + ToleranceV && residual >= -DacStepV / 2 - ToleranceV,
            $sformatf("%s: residual %0.3f mV, beyond half a step", label, residual * 1e3));
    end
    $display("%s: code %0d, expected %0d, trim_error %b", label, trim_code, want, trim_error);
  endtask

  task automatic stuck_case(input logic level);
    string label;
    bit finished;
    logic [4:0] want;

    label = $sformatf("comparator stuck at %b", level);
    want = level ? 5'd31 : 5'd0;
    injected = 0.0;
    if (level) force dec = 1'b1;
    else force dec = 1'b0;
    run_search(label, finished);
    release dec;
    if (!finished) return;
    expect_value(label, "trim_done", trim_done, 1'b1);
    expect_value(label, "trim_error", trim_error, 1'b1);
    expect_value(label, "trim_code", trim_code, want);
    $display("%s: code %0d, trim_error %b", label, trim_code, trim_error);
  endtask

  task automatic load_case(input string label, input logic [4:0] code);
    load_code(code);
    repeat (2) @(negedge clk);
    expect_value(label, "trim_code", trim_code, code);
    expect_value(label, "dac", dac, code);
    expect_value(label, "trim_done", trim_done, 1'b1);
    expect_value(label, "trim_error", trim_error, 1'b0);
    expect_value(label, "trim", trim, 1'b0);
    expect_value(label, "half", half, 1'b0);
    $display("%s: code %0d, trim_done %b, trim_error %b", label, trim_code, trim_done, trim_error);
  endtask

  // test sequence
  initial begin
    int unknowns;
    int trim_rises;
    logic trim_last;

    // reset from unknown registers, before any clock edge
    // rst_n starts high so that asserting it is a falling edge, which the
    // asynchronous reset needs to act without a clock.
    #10;
    check(unknown_bits() > 0, "registers known before the first reset, the reset test proves nothing");
    rst_n = 1'b0;
    #10;
    unknowns = unknown_bits();
    reset_unknowns += unknowns;
    check(unknowns == 0, $sformatf("reset before any clock: %0d output bits unknown", unknowns));
    expect_reset_values("reset before any clock");

    // released, a few clock edges with trim_start low
    clock_on = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    unknowns = unknown_bits();
    reset_unknowns += unknowns;
    check(unknowns == 0, $sformatf("after reset and five clocks: %0d output bits unknown", unknowns));
    expect_reset_values("after reset and five clocks");
    repeat (100) @(negedge clk);
    expect_reset_values("idle after reset");

    // stored code from reset
    load_case("load from reset", 5'd9);

    // offsets across the span and beyond it
    foreach (offsets_mv[i]) offset_case(offsets_mv[i] * 1e-3);

    // comparator stuck for a whole search
    stuck_case(1'b0);
    stuck_case(1'b1);

    // stored code after a search that ended in trim_error
    load_case("load after a search", 5'd22);

    // reset in the middle of a search
    injected = 6.0e-3;
    pulse_start(2);
    repeat (200) @(negedge clk);
    check(trim === 1'b1, "reset mid-search: no search running at the reset");
    rst_n = 1'b0;
    #1;
    expect_reset_values("reset mid-search, at the falling edge");
    repeat (3) @(negedge clk);
    expect_reset_values("reset mid-search, before release");
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    expect_reset_values("reset mid-search, after release");
    offset_case(-13.0e-3);

    // trim_start held high
    injected = 4.0e-3;
    @(negedge clk) trim_start = 1'b1;
    trim_rises = 0;
    trim_last = trim;
    for (int cycle = 0; cycle < 3 * SearchLimit; cycle++) begin
      @(negedge clk);
      if (trim && !trim_last) trim_rises++;
      trim_last = trim;
    end
    check(trim_rises == 1, $sformatf("trim_start held high: %0d searches, expected 1", trim_rises));
    expect_value("trim_start held high", "trim_done", trim_done, 1'b1);
    expect_value("trim_start held high", "trim_code", trim_code, rounded_code(injected));
    $display("trim_start held high: %0d searches, code %0d", trim_rises, trim_code);
    trim_start = 1'b0;
    repeat (5) @(negedge clk);
    offset_case(-4.0e-3);

    // code_load during a search aborts it
    injected = 15.0e-3;
    pulse_start(2);
    repeat (150) @(negedge clk);
    load_code(5'd12);
    repeat (2) @(negedge clk);
    expect_value("load during a search", "trim_code", trim_code, 5'd12);
    expect_value("load during a search", "dac", dac, 5'd12);
    expect_value("load during a search", "trim_done", trim_done, 1'b1);
    expect_value("load during a search", "trim", trim, 1'b0);
    expect_value("load during a search", "half", half, 1'b0);
    expect_value("load during a search", "int_rst", int_rst, 1'b1);
    expect_value("load during a search", "stb", stb, 1'b0);
    repeat (SearchLimit) @(negedge clk);
    expect_value("load during a search, later", "trim", trim, 1'b0);
    expect_value("load during a search, later", "trim_code", trim_code, 5'd12);
    $display("load during a search: code %0d, trim %b", trim_code, trim);
    offset_case(15.0e-3);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
