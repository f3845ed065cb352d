`timescale 1ns / 1ps

module sequencer_tb;

  localparam real REF_PERIOD    = 31.25;   // ns, 32 MHz
  localparam real GATE_DELAY    = 1.0;     // ns, ENABLE through the delay cell
  localparam real WAKE_LIMIT    = 500.0;   // ns, ENABLE to READY
  localparam real POWER_DOWN    = 100.0;   // ns, ENABLE low between wakes
  localparam real IBIAS_NOMINAL = 50e-6;   // A
  localparam int  PHASES        = 32;      // spaced closer than GATE_DELAY
  localparam real END_TIME      = 40000.0; // ns

  // CLK rises, numbered from 1 after each release of reset
  localparam int RELEASE_EDGE   = 2;
  localparam int DET_EN_EDGE    = RELEASE_EDGE + 1;
  localparam int IGNORED_EDGES  = 2;
  localparam int FIRST_ARMED    = DET_EN_EDGE + IGNORED_EDGES + 1;
  localparam int TIMEOUT_CYCLES = 64;
  localparam int TIMEOUT_EDGE   = RELEASE_EDGE + TIMEOUT_CYCLES;

  // STIMULUS
  logic ref_clock = 1'b0;
  logic enable    = 1'b0;
  logic rst_n     = 1'b0;
  real  ibias     = IBIAS_NOMINAL;

  always #(REF_PERIOD / 2) ref_clock = ~ref_clock;

  // REF GATING
  // The clock gate takes its GATE from ENABLE through the delay cell, so a rise
  // of ENABLE while REF is high passes no runt pulse.
  logic ref_gated;
  logic enable_delayed;
  logic gate_latched;
  logic clk;
  logic strobe_latched;
  logic strobe;
  logic bias_en, det_en, ready, timeout;

  assign ref_gated = ref_clock & enable;
  assign #(GATE_DELAY) enable_delayed = enable;
  always_latch if (!ref_gated) gate_latched = enable_delayed;
  assign clk = ref_gated & gate_latched;

  // comparator strobe
  always_latch if (!clk) strobe_latched = det_en;
  assign strobe = clk & strobe_latched;

  // DET OVERRIDE
  // Only the single-detection cases drive DET, just after a CLK rise as the
  // comparator does.
  logic det_model;
  logic det_forced   = 1'b0;
  logic det_override = 1'b0;
  logic det;

  assign det = det_override ? det_forced : det_model;

  // SEQUENCER AND CORE
  // The lowest band at the lowest tuning voltage starts slowest.
  real ip, in, qp, qn, frequency, envelope, idd;

  sequencer dut (
      .CLK(clk), .ENABLE(enable), .RST_N(rst_n), .DET(det),
      .BIAS_EN(bias_en), .DET_EN(det_en), .READY(ready), .TIMEOUT(timeout));

  // The model's parameter file is named by INTAQ_PARAMS on the command line,
  // because Icarus does not pass a string parameter of this module on to the
  // model.
`ifndef INTAQ_PARAMS
  initial $fatal(1, "sequencer_tb: no parameter file, define INTAQ_PARAMS");
`define INTAQ_PARAMS ""
`endif

  intaq_model #(.PARAMS(`INTAQ_PARAMS)) model (
      .ENABLE(enable), .BIAS_EN(bias_en), .DET_EN(det_en), .CLK(strobe), .CODE(3'd7),
      .VTUNE(0.2), .IBIAS(ibias), .IP(ip), .IN(in), .QP(qp), .QN(qn), .FREQUENCY(frequency),
      .ENVELOPE(envelope), .IDD(idd), .DET(det_model));

  // CHECK COUNT
  int    failures = 0;
  int    checks   = 0;
  string scenario = "reset";

  function automatic void fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns, %s: %s", $realtime, scenario, what);
  endfunction

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endfunction

  // WAKE RECORD
  // The rise at which READY is due follows from the DET samples that the
  // sequencer sees.
  string start_signal;
  real   start_time;
  int    edges = 0;
  real   clk_rise_time;
  int    release_edge, bias_edge, det_en_edge, det_en_fall_edge, ready_edge, timeout_edge;
  int    bias_rises, det_en_rises, ready_rises, timeout_rises;
  real   ready_time;
  int    detections;             // DET high at consecutive armed rises
  int    due_ready_edge;

  function automatic void start_record(input string signal);
    start_signal     = signal;
    start_time       = $realtime;
    edges            = 0;
    release_edge     = -1;
    bias_edge        = -1;
    det_en_edge      = -1;
    det_en_fall_edge = -1;
    ready_edge       = -1;
    timeout_edge     = -1;
    bias_rises       = 0;
    det_en_rises     = 0;
    ready_rises      = 0;
    timeout_rises    = 0;
    ready_time       = -1.0;
    detections       = 0;
    due_ready_edge   = -1;
  endfunction

  always @(posedge clk) begin
    edges++;
    clk_rise_time = $realtime;
    if (edges >= FIRST_ARMED && det === 1'b1) detections++;
    else                                      detections = 0;
    if (due_ready_edge < 0 && detections >= 2 && edges < TIMEOUT_EDGE)
      due_ready_edge = edges;
  end

  always @(posedge dut.released) release_edge = edges;

  always @(posedge bias_en) begin
    bias_rises++;
    bias_edge = edges;
  end

  always @(posedge det_en) begin
    det_en_rises++;
    det_en_edge = edges;
  end

  always @(negedge det_en)
    if (enable && rst_n) det_en_fall_edge = edges;

  always @(posedge ready) begin
    ready_rises++;
    ready_edge = edges;
    ready_time = $realtime - start_time;
  end

  always @(posedge timeout) begin
    timeout_rises++;
    timeout_edge = edges;
  end

  // CHECKS THROUGHOUT
  logic reset_applied = 1'b0;

  always @(ready or timeout)
    if (ready === 1'b1 && timeout === 1'b1) fail("READY and TIMEOUT high together");

  always @(bias_en or det_en or ready or timeout or reset_applied)
    if (reset_applied && ^{bias_en, det_en, ready, timeout} === 1'bx)
      fail($sformatf("unknown output, BIAS_EN DET_EN READY TIMEOUT %b%b%b%b",
                     bias_en, det_en, ready, timeout));

  always @(posedge bias_en or posedge det_en or posedge ready or posedge timeout)
    if (reset_applied && (enable !== 1'b1 || rst_n !== 1'b1)) fail("an output rose in reset");

  always @(posedge clk)
    if (enable !== 1'b1) fail("CLK pulse while ENABLE was low");

  always @(negedge clk)
    if (enable === 1'b1 && ($realtime - clk_rise_time < REF_PERIOD / 2 - 0.001
                            || $realtime - clk_rise_time > REF_PERIOD / 2 + 0.001))
      fail($sformatf("CLK pulse of %0.3f ns", $realtime - clk_rise_time));

  // The asynchronous reset lands later in the same time step, so the outputs
  // are read 10 ps after ENABLE or RST_N falls.
  always @(negedge enable or negedge rst_n) begin
    #0.01;
    check({bias_en, det_en, ready, timeout} === 4'b0000, "outputs not low at once in reset");
  end

  // STEPS
  task automatic wake_at(input real offset);
    @(posedge ref_clock);
    #(offset);
    start_record("ENABLE");
    enable = 1'b1;
  endtask

  task automatic power_down();
    enable = 1'b0;
    #(POWER_DOWN);
    check({bias_en, det_en, ready, timeout} === 4'b0000, "outputs not low through power-down");
  endtask

  task automatic run_until_done(input int last_edge);
    while (ready !== 1'b1 && timeout !== 1'b1 && edges < last_edge) begin
      @(posedge clk);
      #0.1;
    end
  endtask

  task automatic run_to_edge(input int last_edge);
    while (edges < last_edge) begin
      @(posedge clk);
      #0.1;
    end
  endtask

  task automatic run_until_det_en();
    while (det_en !== 1'b1 && edges < DET_EN_EDGE + 2) begin
      @(posedge clk);
      #0.1;
    end
  endtask

  task automatic check_start();
    check(release_edge == RELEASE_EDGE,
          $sformatf("release at CLK rise %0d, expected %0d", release_edge, RELEASE_EDGE));
    check(bias_edge == RELEASE_EDGE + 1 && bias_rises == 1,
          $sformatf("BIAS_EN rose %0d times, at CLK rise %0d, expected once at %0d",
                    bias_rises, bias_edge, RELEASE_EDGE + 1));
    check(det_en_edge == bias_edge && det_en_rises == 1,
          $sformatf("DET_EN rose %0d times, at CLK rise %0d, expected once with BIAS_EN",
                    det_en_rises, det_en_edge));
  endtask

  task automatic check_ready();
    check(ready === 1'b1 && ready_rises == 1, $sformatf("READY rose %0d times, expected once", ready_rises));
    if (due_ready_edge < 0)
      check(ready_edge < 0, $sformatf("READY at CLK rise %0d without two detections in a row", ready_edge));
    else
      check(ready_edge == due_ready_edge,
            $sformatf("READY at CLK rise %0d, the second detection in a row at %0d",
                      ready_edge, due_ready_edge));
    check(ready_time >= 0.0 && ready_time <= WAKE_LIMIT,
          $sformatf("%s to READY %0.1f ns, limit %0.0f ns", start_signal, ready_time, WAKE_LIMIT));
    check(timeout === 1'b0 && timeout_rises == 0, "TIMEOUT with READY");
    check(det_en === 1'b0 && det_en_fall_edge == ready_edge,
          $sformatf("DET_EN fell at CLK rise %0d, READY rose at %0d", det_en_fall_edge, ready_edge));
    check(bias_en === 1'b1, "BIAS_EN fell after READY");
  endtask

  task automatic check_timeout();
    check(timeout === 1'b1 && timeout_rises == 1,
          $sformatf("TIMEOUT rose %0d times, expected once", timeout_rises));
    check(timeout_edge >= 0 && timeout_edge - release_edge == TIMEOUT_CYCLES,
          $sformatf("TIMEOUT at CLK rise %0d, the release at %0d, expected %0d cycles apart",
                    timeout_edge, release_edge, TIMEOUT_CYCLES));
    check(ready === 1'b0 && ready_rises == 0, "READY with TIMEOUT");
    check(det_en === 1'b0 && det_en_fall_edge == timeout_edge,
          $sformatf("DET_EN fell at CLK rise %0d, TIMEOUT rose at %0d", det_en_fall_edge, timeout_edge));
  endtask

  function automatic void report_ready();
    $display("%s: READY at CLK rise %0d, %0.1f ns after %s", scenario, ready_edge, ready_time,
             start_signal);
  endfunction

  // SCENARIOS
  int  first_ready_edge;
  real earliest, latest;
  real offset;
  bit  single_pattern [1:6] = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b1};

  initial begin
    // RESET
    #1;
    reset_applied = 1'b1;
    check({bias_en, det_en, ready, timeout} === 4'b0000, "outputs not low in reset");
    #(3 * REF_PERIOD);
    rst_n = 1'b1;
    #(3 * REF_PERIOD);
    check({bias_en, det_en, ready, timeout} === 4'b0000, "outputs not low with ENABLE low");

    // NORMAL WAKE
    // ENABLE is held past the end of the timeout count.
    scenario = "normal wake";
    wake_at(0.0);
    run_until_done(TIMEOUT_EDGE + 2);
    check_start();
    check_ready();
    report_ready();
    first_ready_edge = ready_edge;
    run_to_edge(TIMEOUT_EDGE + 4);
    check(ready === 1'b1 && ready_rises == 1, "READY not held");
    check(timeout === 1'b0 && timeout_rises == 0, "TIMEOUT after READY");
    check(det_en === 1'b0 && det_en_rises == 1, "DET_EN rose again after READY");
    power_down();

    // NO OSCILLATION
    scenario = "no oscillation";
    ibias = 0.0;
    wake_at(0.0);
    run_until_done(TIMEOUT_EDGE + 2);
    check_start();
    check(due_ready_edge < 0, "DET high without bias current");
    check_timeout();
    $display("%s: TIMEOUT at CLK rise %0d, %0d cycles after the release", scenario, timeout_edge,
             timeout_edge - release_edge);
    run_to_edge(TIMEOUT_EDGE + 4);
    check(timeout === 1'b1 && ready === 1'b0 && det_en === 1'b0, "TIMEOUT not held");
    power_down();
    ibias = IBIAS_NOMINAL;

    // POWER-DOWN DURING A WAKE
    scenario = "power-down during a wake";
    wake_at(0.0);
    run_to_edge(DET_EN_EDGE + 2);
    check(bias_en === 1'b1 && det_en === 1'b1 && ready === 1'b0, "wake not under way");
    #(REF_PERIOD / 4);
    power_down();
    check(dut.release_sync === 2'b00 && dut.cycles === 6'd0 && dut.detected === 1'b0,
          "sequencer state left over");
    check(envelope == 0.0 && det_model === 1'b0, "core or DET left running");

    // SECOND WAKE
    scenario = "second wake";
    wake_at(0.0);
    run_until_done(TIMEOUT_EDGE + 2);
    check_start();
    check_ready();
    check(ready_edge == first_ready_edge,
          $sformatf("READY at CLK rise %0d, in the first wake at %0d", ready_edge, first_ready_edge));
    report_ready();

    // RESET AFTER READY
    // RST_N falls and rises between CLK rises with ENABLE held, so the wake
    // starts over from the release of RST_N.
    scenario = "RST_N after READY";
    run_to_edge(edges + 2);
    #(REF_PERIOD / 4);
    rst_n = 1'b0;
    run_to_edge(edges + 3);
    check({bias_en, det_en, ready, timeout} === 4'b0000, "outputs not low with RST_N low");
    #(REF_PERIOD / 4);
    start_record("RST_N");
    rst_n = 1'b1;
    run_until_done(TIMEOUT_EDGE + 2);
    check_start();
    check_ready();
    report_ready();
    power_down();

    // ENABLE PHASE
    earliest = 1e9;
    latest   = 0.0;
    for (int phase = 0; phase < PHASES; phase++) begin
      offset   = phase * REF_PERIOD / PHASES;
      scenario = $sformatf("ENABLE %0.3f ns after a REF rise", offset);
      wake_at(offset);
      run_until_done(TIMEOUT_EDGE + 2);
      check_start();
      check_ready();
      if (ready_time >= 0.0 && ready_time < earliest) earliest = ready_time;
      if (ready_time > latest) latest = ready_time;
      power_down();
    end
    $display("ENABLE phase: READY %0.1f to %0.1f ns after ENABLE over %0d phases of REF",
             earliest, latest, PHASES);

    // SINGLE DETECTION
    // DET is high at the two ignored rises after DET_EN, then once, then low,
    // then high for good. READY must wait for the last two.
    scenario = "single detection";
    det_override = 1'b1;
    det_forced   = 1'b0;
    wake_at(0.0);
    run_until_det_en();
    for (int k = 1; k <= 6; k++) begin
      #0.4 det_forced = single_pattern[k];
      @(posedge clk);
      #0.1;
      if (k < 6) check(ready === 1'b0, $sformatf("READY at the rise %0d after DET_EN", k));
    end
    check(ready === 1'b1, "no READY after two detections in a row");
    check_start();
    check_ready();
    power_down();

    // ALTERNATING DETECTIONS
    // DET is high at every other rise, so no two detections come in a row
    // until the last two rises of the count. The second of those meets the
    // timeout rise, where TIMEOUT takes priority.
    scenario = "alternating detections";
    det_forced = 1'b0;
    wake_at(0.0);
    run_until_det_en();
    while (timeout !== 1'b1 && ready !== 1'b1 && edges < TIMEOUT_EDGE + 2) begin
      #0.4 det_forced = edges % 2 == 0 || edges + 1 >= TIMEOUT_EDGE - 1;
      @(posedge clk);
      #0.1;
    end
    check_start();
    check_timeout();
    power_down();
    det_override = 1'b0;

    // END
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A wake that stalls, for example on a CLK that never starts, is counted as
  // one failure at the end time.
  initial begin
    #(END_TIME);
    fail("no end of the scenarios");
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
