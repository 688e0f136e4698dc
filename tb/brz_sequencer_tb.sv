// Self-checking testbench of brz_sequencer against a reference of its table
`timescale 1ns / 1ps

module brz_sequencer_tb;

  localparam real HALF_PERIOD = 5.0;
  localparam real SETTLE = 0.5;
  localparam int RANDOM_CYCLES = 2000;
  localparam int REPORTED_FAILURES = 20;

  logic CLK = 1'b0;
  logic PD;
  logic PRE_EN, WL_EN, CLAMP_IN, READY;

  brz_sequencer dut (.*);

  // reference state
  logic expected_pre_en, expected_wl_en, expected_clamp, expected_ready;
  bit clamp_known = 0;

  // Clock stops are allowed only once a rising edge has followed the last PD
  // rise, as the interface requires. The directed part breaks the rule on purpose.
  bit clamp_edge_seen = 1;

  int checks = 0;
  int failures = 0;
  int seed = 1867;

  // reference of the sequencer table
  task automatic reference_pd(input logic level);
    if (level) begin
      expected_pre_en = 0;
      expected_wl_en = 0;
      expected_ready = 0;
      clamp_edge_seen = 0;
    end else begin
      expected_clamp = 0;
      clamp_known = 1;
      expected_wl_en = 1;
      expected_pre_en = 1;
    end
  endtask

  task automatic reference_rise();
    if (PD) begin
      expected_clamp = 1;
      clamp_known = 1;
      clamp_edge_seen = 1;
    end else begin
      expected_ready = 1;
    end
  endtask

  // checks
  task automatic expect_level(input string event_name, input string signal,
                              input logic actual, input logic expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= REPORTED_FAILURES)
        $display("FAIL %0t ps %s: %s = %b, expected %b", $time, event_name, signal, actual,
                 expected);
    end
  endtask

  task automatic expect_true(input string event_name, input string rule, input bit holds);
    checks++;
    if (!holds) begin
      failures++;
      if (failures <= REPORTED_FAILURES)
        $display("FAIL %0t ps %s: %s (PD %b PRE_EN %b WL_EN %b CLAMP_IN %b READY %b)", $time,
                 event_name, rule, PD, PRE_EN, WL_EN, CLAMP_IN, READY);
    end
  endtask

  task automatic check(input string event_name);
    expect_level(event_name, "PRE_EN", PRE_EN, expected_pre_en);
    expect_level(event_name, "WL_EN", WL_EN, expected_wl_en);
    expect_level(event_name, "READY", READY, expected_ready);
    if (clamp_known)
      expect_level(event_name, "CLAMP_IN", CLAMP_IN, expected_clamp);
    expect_true(event_name, "PRE_EN and CLAMP_IN both 1", !(PRE_EN === 1 && CLAMP_IN === 1));
    expect_true(event_name, "WL_EN not 0 with PD 1", !(PD === 1 && WL_EN !== 0));
  endtask

  // The precharge and the clamp are also watched at every change of either, so
  // an overlap of zero width within a time step counts as a failure. Only these
  // two outputs trigger the watch, because a PD change races the RTL's
  // continuous assignments in its own time step.
  always @(PRE_EN or CLAMP_IN)
    expect_true("precharge and clamp watch", "PRE_EN and CLAMP_IN both 1",
                !(PRE_EN === 1 && CLAMP_IN === 1));

  // events, each checked once the outputs have settled
  task automatic rise();
    CLK = 1;
    reference_rise();
    #(SETTLE) check("rising edge");
  endtask

  task automatic fall();
    CLK = 0;
    #(SETTLE) check("falling edge");
  endtask

  task automatic drive_pd(input logic level);
    if (CLK !== 0)
      $fatal(1, "PD driven while CLK is high at %0t ps", $time);
    PD = level;
    reference_pd(level);
    #(SETTLE) check(level ? "PD rise" : "PD fall");
  endtask

  // A period starts at its rising edge. The high phase ends with the falling
  // edge checked, and the low phase takes the rest of the period.
  task automatic high_phase();
    rise();
    #(HALF_PERIOD - SETTLE) fall();
  endtask

  task automatic low_phase();
    #(HALF_PERIOD - SETTLE);
  endtask

  task automatic run_cycles(input int count);
    repeat (count) begin
      high_phase();
      low_phase();
    end
  endtask

  task automatic pd_in_low_phase(input logic level, input real delay);
    #(delay) drive_pd(level);
    #(HALF_PERIOD - 2 * SETTLE - delay);
  endtask

  // clock held low for whole periods, PD steady or changed mid-period
  task automatic stop_clock(input int periods);
    repeat (periods) begin
      #(HALF_PERIOD) check("clock stopped");
      #(HALF_PERIOD);
    end
  endtask

  task automatic pd_in_stopped_period(input logic level);
    #(HALF_PERIOD) drive_pd(level);
    #(HALF_PERIOD - SETTLE);
  endtask

  // random PD changes in the low phase, none, one or two
  task automatic random_low_phase();
    int draw;
    real first_delay, second_delay;

    draw = $unsigned($random(seed)) % 8;
    first_delay = 0.1 * ($unsigned($random(seed)) % 30);
    second_delay = 0.1 * ($unsigned($random(seed)) % 15);

    if (draw < 5) begin
      low_phase();
    end else if (draw < 7) begin
      pd_in_low_phase(!PD, first_delay);
    end else begin
      first_delay = first_delay / 2;
      #(first_delay) drive_pd(!PD);
      #(second_delay) drive_pd(!PD);
      #(HALF_PERIOD - 3 * SETTLE - first_delay - second_delay);
    end
  endtask

  initial begin
    // power-up with PD high, clamp unknown until the first edge
    pd_in_stopped_period(1);
    run_cycles(3);

    // release 2.0 ns before the edge (t_wake), then normal running
    high_phase();
    pd_in_low_phase(0, HALF_PERIOD - SETTLE - 2.0);
    run_cycles(20);

    // power-down with a clamping edge, then release
    high_phase();
    pd_in_low_phase(1, 1.0);
    run_cycles(4);
    high_phase();
    pd_in_low_phase(0, 0.0);
    run_cycles(5);

    // Clock stopped low, then PD raised with no edge. The clamp must stay off.
    stop_clock(2);
    pd_in_stopped_period(1);
    stop_clock(6);
    expect_true("stop before PD", "CLAMP_IN 0 with no edge after the PD rise", CLAMP_IN === 0);

    // the one edge that the interface requires, then the clock stops
    run_cycles(1);
    expect_true("stop after PD", "CLAMP_IN 1 after one edge", CLAMP_IN === 1);
    stop_clock(8);

    // release with no following edge, then edges again
    pd_in_stopped_period(0);
    stop_clock(6);
    run_cycles(6);

    // PD pulse within one low phase
    high_phase();
    #(1.0) drive_pd(1);
    #(1.0) drive_pd(0);
    #(HALF_PERIOD - 3 * SETTLE - 2.0);
    run_cycles(4);

    // power-down released in the low phase after its clamping edge
    high_phase();
    pd_in_low_phase(1, 0.5);
    high_phase();
    pd_in_low_phase(0, 3.0);
    run_cycles(3);

    // Random PD timing from a fixed seed. The clock stops only after the
    // clamping edge that follows a PD rise.
    $display("random cycles %0d, seed %0d", RANDOM_CYCLES, seed);
    repeat (RANDOM_CYCLES) begin
      high_phase();
      random_low_phase();
      if (clamp_edge_seen && $unsigned($random(seed)) % 32 == 0)
        stop_clock(1 + $unsigned($random(seed)) % 4);
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
