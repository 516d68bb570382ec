`timescale 1ns/1ps

module seq_bench_tb;

  localparam real PERIOD       = 62.5;
  localparam real SAMPLE_LEAD  = 1.0;  // outputs are compared this long before each rising edge
  localparam int  SCENARIOS    = 16;
  localparam int  POWERUP      = 256;  // rising edges counted after the release synchroniser
  localparam int  RELEASE      = 259;  // rising edges from rst_n release to the power-up reset's fall
  localparam int  DETECT       = 3;    // rising edges from a cw_on rise to reset
  localparam int  TEST_DELAY   = 3;    // rising edges from a test edge to test_out_en, while released
  localparam int  SHOWN        = 20;   // mismatches printed in full

  logic       clk          = 1'b0;
  logic       rst_n        = 1'b1;
  logic       cw_on        = 1'b0;
  logic       test         = 1'b0;
  logic [6:0] reset_cycles = 7'd63;
  wire        reset;
  wire        test_out_en;

  rishold_seq dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .cw_on        (cw_on),
    .test         (test),
    .reset_cycles (reset_cycles),
    .reset        (reset),
    .test_out_en  (test_out_en)
  );

  // REFERENCE MODEL
  // One step per rising edge, from the values that the inputs hold at that edge. Every count,
  // the first after rst_n included, holds reset for exactly reset_cycles + 1 periods from the
  // edge that detects the strobe.
  int release_edges;  // rising edges since rst_n went high, up to 2
  bit cw_first;       // cw_on in the synchroniser's first stage
  bit cw_second;
  bit cw_before;      // second stage one period earlier
  bit test_first;     // test in its synchroniser's first stage
  bit test_second;
  int powerup_left;
  bit waiting;        // no strobe counted out since rst_n
  int count_left;     // periods of reset still owed to the last strobe
  bit model_reset;
  bit model_enable;

  task automatic model_clear();
    release_edges = 0;
    {cw_first, cw_second, cw_before} = 3'b000;
    {test_first, test_second} = 2'b00;
    powerup_left  = POWERUP;
    waiting       = 1'b1;
    count_left    = 0;
    model_reset   = 1'b1;
    model_enable  = 1'b0;
  endtask

  task automatic model_step();
    bit strobe;
    bit powering_up;
    bit reset_before;

    // rst_n release
    if (release_edges < 2) begin
      release_edges++;
      return;
    end

    // strobe synchroniser and edge
    strobe = cw_second && !cw_before;
    {cw_before, cw_second, cw_first} = {cw_second, cw_first, cw_on};

    // power-up
    powering_up = powerup_left > 0;
    if (powering_up)
      powerup_left--;

    // reset count
    if (strobe)
      count_left = int'(reset_cycles) + 1;
    else if (count_left > 0) begin
      count_left--;
      if (count_left == 0)
        waiting = 1'b0;
    end

    // outputs
    reset_before = model_reset;
    model_reset  = powering_up || waiting || count_left > 0;
    model_enable = test_second && !reset_before && !model_reset;
    {test_second, test_first} = {test_first, test};
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      model_clear();
    else
      model_step();

  // CHECKS
  string scenario;
  int    scenario_checks;
  int    scenario_mismatches;
  int    scenarios_run;
  int    short_scenarios;
  int    checks;
  int    mismatches;
  int    unknown_outputs;
  bit    armed;  // from the first rst_n assertion on
  int    edges;

  // output edges, as the samples see them
  logic last_reset  = 1'bx;
  logic last_enable = 1'bx;
  int   reset_rise;
  int   reset_fall;
  int   enable_rise;
  int   enable_fall;

  // Icarus 13 gives $isunknown of a concatenation as 1 for known bits, so each output is
  // tested alone.
  function automatic bit outputs_unknown();
    return $isunknown(reset) || $isunknown(test_out_en);
  endfunction

  function automatic void miss(string what);
    mismatches++;
    scenario_mismatches++;
    if (mismatches <= SHOWN)
      $display("mismatch in %s at %0.3f ns, edge %0d: %s", scenario, $realtime, edges, what);
  endfunction

  function automatic void compare_outputs();
    if (!armed)
      return;
    checks++;
    scenario_checks++;
    if (outputs_unknown())
      unknown_outputs++;
    if (reset !== model_reset)
      miss($sformatf("reset %b, model %b", reset, model_reset));
    if (test_out_en !== model_enable)
      miss($sformatf("test_out_en %b, model %b", test_out_en, model_enable));
  endfunction

  function automatic void expect_edge(string what, int seen, int expected);
    checks++;
    scenario_checks++;
    if (seen != expected)
      miss($sformatf("%s on edge %0d, expected %0d", what, seen, expected));
  endfunction

  function automatic void expect_count(string what, int seen, int expected);
    checks++;
    scenario_checks++;
    if (seen != expected)
      miss($sformatf("%0d %s, expected %0d", seen, what, expected));
  endfunction

  function automatic void expect_level(string what, logic seen, logic expected);
    checks++;
    scenario_checks++;
    if (seen !== expected)
      miss($sformatf("%s %b, expected %b", what, seen, expected));
  endfunction

  function automatic void sample();
    compare_outputs();
    if (reset === 1'b1 && last_reset !== 1'b1) reset_rise = edges;
    if (reset === 1'b0 && last_reset === 1'b1) reset_fall = edges;
    if (test_out_en === 1'b1 && last_enable !== 1'b1) enable_rise = edges;
    if (test_out_en === 1'b0 && last_enable === 1'b1) enable_fall = edges;
    last_reset  = reset;
    last_enable = test_out_en;
  endfunction

  // A value change catches an unknown that falls between two samples.
  always @(reset or test_out_en)
    if (armed && outputs_unknown())
      unknown_outputs++;

  // TEST_OUT_EN BETWEEN SAMPLES
  realtime clock_rise = -1.0;
  int      enable_changes;
  int      enable_off_edge;
  int      enable_with_reset;

  always @(posedge clk)
    clock_rise = $realtime;

  always @(test_out_en)
    if (armed) begin
      enable_changes++;
      if ($realtime != clock_rise)
        enable_off_edge++;
    end

  // reset rises and test_out_en falls in the same time step, so the pair is judged 1 ps later,
  // once both flops have settled.
  always @(reset or test_out_en)
    if (armed) begin
      #0.001;
      if (reset === 1'b1 && test_out_en === 1'b1) begin
        enable_with_reset++;
        miss("test_out_en high while reset is high");
      end
    end

  // CLOCK
  initial forever begin
    #(PERIOD / 2 - SAMPLE_LEAD);
    sample();
    #(SAMPLE_LEAD) clk = 1'b1;
    edges++;
    #(PERIOD / 2) clk = 1'b0;
  end

  // STIMULUS
  task automatic begin_scenario(string name);
    scenario            = name;
    scenario_checks     = 0;
    scenario_mismatches = 0;
  endtask

  task automatic end_scenario(int least_checks);
    scenarios_run++;
    $display("scenario %s: %0d checks, %0d mismatches", scenario, scenario_checks, scenario_mismatches);
    if (scenario_checks < least_checks) begin
      short_scenarios++;
      $display("scenario %s ran short: %0d checks of at least %0d", scenario, scenario_checks, least_checks);
    end
    scenario = "between scenarios";
  endtask

  task automatic idle(int periods);
    repeat (periods) @(posedge clk);
  endtask

  task automatic after_edge(real offset);
    @(posedge clk);
    #(offset);
  endtask

  // rst_n must force both outputs at once, so they are checked 1 ps later.
  task automatic pull_rst_n();
    armed = 1'b1;
    rst_n = 1'b0;
    #0.001;
    compare_outputs();
    expect_level("reset at rst_n", reset, 1'b1);
    expect_level("test_out_en at rst_n", test_out_en, 1'b0);
  endtask

  task automatic assert_rst_n(real offset);
    after_edge(offset);
    pull_rst_n();
  endtask

  task automatic release_rst_n(real offset, output int last_edge);
    after_edge(offset);
    rst_n     = 1'b1;
    last_edge = edges;
  endtask

  // last_edge is the rising edge before cw_on rises
  task automatic strobe(real offset, real width, output int last_edge);
    after_edge(offset);
    cw_on     = 1'b1;
    last_edge = edges;
    #(width) cw_on = 1'b0;
  endtask

  task automatic set_reset_cycles(int cycles);
    after_edge(20.0);
    reset_cycles = 7'(cycles);
  endtask

  task automatic counted_strobe(int cycles, real offset, real width);
    int last_edge;
    set_reset_cycles(cycles);
    strobe(offset, width, last_edge);
    idle(cycles + 12);
    expect_edge("reset rise", reset_rise, last_edge + DETECT);
    expect_edge("reset fall", reset_fall, last_edge + DETECT + cycles + 1);
  endtask

  // SCENARIOS
  // No cw_on, test or rst_n edge is placed on a clock edge, where the order in which the
  // simulator runs the flops decides the result. Edges come at least 1 ps before or after.
  int start;
  int restart;
  int released;

  initial begin
    scenario = "before rst_n";

    begin_scenario("power_up");
    #10.0;
    pull_rst_n();
    idle(4);
    release_rst_n(20.3, released);
    idle(40);
    after_edge(13.1);
    test = 1'b1;
    idle(RELEASE + 40);
    expect_level("reset while waiting", reset, 1'b1);
    end_scenario(RELEASE + 80);

    begin_scenario("first_strobe_after_power_up");
    strobe(17.3, 2 * PERIOD, start);
    idle(63 + 12);
    expect_edge("reset fall", reset_fall, start + DETECT + 64);
    end_scenario(75);

    begin_scenario("strobe_two_periods");
    counted_strobe(63, 9.4, 2 * PERIOD);
    end_scenario(75);

    // A strobe of one period spans exactly one rising edge wherever it starts. The first
    // flop catches it there, and it starts a full count like a longer strobe.
    begin_scenario("strobe_one_period");
    counted_strobe(7, 0.5, PERIOD);
    counted_strobe(7, 31.25, PERIOD);
    counted_strobe(7, 62.0, PERIOD);
    end_scenario(3 * 19);

    // cw_on rises at 0.25 ns to 62.25 ns after an edge in 1 ns steps, and 1 ps either side of it
    begin_scenario("strobe_phase_sweep");
    set_reset_cycles(1);
    for (int step = -1; step <= 63; step++) begin
      real offset;
      offset = step < 0 ? 0.001 : step > 62 ? PERIOD - 0.001 : 0.25 + step;
      strobe(offset, 2 * PERIOD, start);
      idle(8);
      expect_edge($sformatf("reset rise at %0.3f ns", offset), reset_rise, start + DETECT);
      expect_edge($sformatf("reset fall at %0.3f ns", offset), reset_fall, start + DETECT + 2);
    end
    end_scenario(65 * 10);

    begin_scenario("restart_during_reset");
    set_reset_cycles(63);
    strobe(12.6, 2 * PERIOD, start);
    idle(20);
    strobe(44.4, 2 * PERIOD, restart);
    idle(63 + 12);
    expect_edge("reset rise", reset_rise, start + DETECT);
    expect_edge("reset fall", reset_fall, restart + DETECT + 64);
    end_scenario(95);

    begin_scenario("reset_cycles_0");
    counted_strobe(0, 27.9, 2 * PERIOD);
    end_scenario(12);

    begin_scenario("reset_cycles_1");
    counted_strobe(1, 48.2, 2 * PERIOD);
    end_scenario(13);

    begin_scenario("reset_cycles_63");
    counted_strobe(63, 3.3, 3 * PERIOD);
    end_scenario(75);

    begin_scenario("reset_cycles_127");
    counted_strobe(127, 55.5, 2 * PERIOD);
    end_scenario(139);

    begin_scenario("test_during_reset");
    after_edge(30.0);
    test = 1'b0;
    set_reset_cycles(15);
    strobe(21.7, 2 * PERIOD, start);
    idle(5);
    after_edge(9.9);
    test = 1'b1;
    idle(2);
    after_edge(40.2);
    test = 1'b0;
    idle(2);
    after_edge(33.3);
    test = 1'b1;
    idle(20);
    expect_edge("reset fall", reset_fall, start + DETECT + 16);
    expect_edge("test_out_en rise", enable_rise, reset_fall + 1);
    end_scenario(30);

    begin_scenario("test_while_released");
    after_edge(30.1);
    test = 1'b0;
    start = edges;
    idle(TEST_DELAY + 2);
    expect_edge("test_out_en fall", enable_fall, start + TEST_DELAY);
    after_edge(7.7);
    test = 1'b1;
    start = edges;
    idle(TEST_DELAY + 2);
    expect_edge("test_out_en rise", enable_rise, start + TEST_DELAY);
    // a low pulse between two edges is not seen
    after_edge(20.0);
    test = 1'b0;
    #10.0 test = 1'b1;
    idle(3);
    expect_level("test_out_en", test_out_en, 1'b1);
    end_scenario(8);

    // test falls and rises at 0.25 ns to 62.25 ns after an edge in 1 ns steps, and 1 ps either
    // side of it, first while released and then within a reset of four periods. While released,
    // each test edge must move test_out_en once, on a clock edge, TEST_DELAY edges later.
    begin_scenario("test_phase_sweep");
    set_reset_cycles(3);
    for (int step = -1; step <= 63; step++) begin
      real   offset;
      string at;
      int    changes;
      int    off_edge;
      int    overlaps;
      offset   = step < 0 ? 0.001 : step > 62 ? PERIOD - 0.001 : 0.25 + step;
      at       = $sformatf("at %0.3f ns", offset);
      changes  = enable_changes;
      off_edge = enable_off_edge;
      overlaps = enable_with_reset;

      // released
      after_edge(offset);
      test  = 1'b0;
      start = edges;
      idle(TEST_DELAY + 2);
      expect_edge({"test_out_en fall ", at}, enable_fall, start + TEST_DELAY);
      after_edge(offset);
      test  = 1'b1;
      start = edges;
      idle(TEST_DELAY + 2);
      expect_edge({"test_out_en rise ", at}, enable_rise, start + TEST_DELAY);

      // test low within a reset, and high again one edge before the reset ends
      after_edge(offset);
      cw_on = 1'b1;
      start = edges;
      #(2 * PERIOD) cw_on = 1'b0;
      after_edge(offset);
      test = 1'b0;
      idle(2);
      after_edge(offset);
      test    = 1'b1;
      restart = edges;
      idle(TEST_DELAY + 2);
      expect_edge({"reset rise ", at}, reset_rise, start + DETECT);
      expect_edge({"reset fall ", at}, reset_fall, start + DETECT + 4);
      expect_edge({"test_out_en fall with reset ", at}, enable_fall, reset_rise);
      expect_edge({"test_out_en rise after reset ", at}, enable_rise, restart + TEST_DELAY);

      expect_count({"test_out_en changes ", at}, enable_changes - changes, 4);
      expect_count({"test_out_en changes off a clock edge ", at}, enable_off_edge - off_edge, 0);
      expect_count({"overlaps of test_out_en and reset ", at}, enable_with_reset - overlaps, 0);
    end
    end_scenario(65 * 30);

    begin_scenario("rst_n_mid_count");
    set_reset_cycles(127);
    strobe(36.0, 2 * PERIOD, start);
    idle(40);
    assert_rst_n(23.7);
    idle(3);
    release_rst_n(41.1, released);
    idle(8);
    expect_level("reset after release", reset, 1'b1);
    end_scenario(12);

    // counted out before power-up ends
    begin_scenario("strobe_during_power_up");
    set_reset_cycles(7);
    idle(90);
    strobe(14.4, 2 * PERIOD, start);
    idle(RELEASE - (edges - released) + 12);
    expect_edge("reset fall", reset_fall, released + RELEASE);
    end_scenario(RELEASE - 12);

    // asserted while released, with test_out_en high
    begin_scenario("rst_n_within_one_period");
    expect_level("test_out_en before rst_n", test_out_en, 1'b1);
    assert_rst_n(5.2);
    #45.6 rst_n = 1'b1;
    idle(RELEASE + 20);
    expect_level("reset while waiting", reset, 1'b1);
    expect_level("test_out_en while waiting", test_out_en, 1'b0);
    end_scenario(RELEASE + 20);

    // FIGURES
    if (scenarios_run != SCENARIOS)
      $display("%0d scenarios ran of %0d", scenarios_run, SCENARIOS);
    $display("failures = %0d", mismatches + short_scenarios + (scenarios_run == SCENARIOS ? 0 : 1));
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of seq_bench, %0d checks in %0d scenarios", checks, scenarios_run);
    $finish;
  end

endmodule
