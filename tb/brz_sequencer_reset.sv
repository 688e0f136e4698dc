// Reset test of brz_sequencer: no output may be unknown after the first edge
`timescale 1ns / 1ps

module brz_sequencer_reset;

  localparam real HALF_PERIOD = 5.0;

  // PD is high from time zero, so no PD edge resets anything and only the
  // first rising edge can make the registers known.
  logic CLK = 1'b0;
  logic PD = 1'b1;
  logic PRE_EN, WL_EN, CLAMP_IN, READY;

  brz_sequencer dut (.*);

  int samples = 0;
  int unknowns = 0;

  task automatic sample(input string event_name);
    logic [3:0] outputs;

    outputs = {PRE_EN, WL_EN, CLAMP_IN, READY};
    samples++;
    foreach (outputs[i])
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("UNKNOWN %0t ps %s: PRE_EN %b WL_EN %b CLAMP_IN %b READY %b", $time,
                 event_name, PRE_EN, WL_EN, CLAMP_IN, READY);
      end
  endtask

  // periods sampled in both phases, PD changed only while CLK is low
  task automatic run_cycles(input int count);
    repeat (count) begin
      #(HALF_PERIOD) CLK = 1;
      #(HALF_PERIOD / 2) sample("high phase");
      #(HALF_PERIOD / 2) CLK = 0;
      #(HALF_PERIOD / 2) sample("low phase");
    end
  endtask

  task automatic drive_pd(input logic level);
    PD = level;
    #(HALF_PERIOD / 4) sample(level ? "PD rise" : "PD fall");
  endtask

  initial begin
    // one rising edge with PD high
    #(HALF_PERIOD) CLK = 1;
    #(HALF_PERIOD / 2) sample("first edge");
    #(HALF_PERIOD / 2) CLK = 0;
    #(HALF_PERIOD / 2);

    // release, running, power-down with its edge, release
    drive_pd(0);
    run_cycles(4);
    drive_pd(1);
    run_cycles(2);
    drive_pd(0);
    run_cycles(3);

    // clock stopped low, PD raised and released with no edge
    drive_pd(1);
    #(4 * HALF_PERIOD) sample("clock stopped");
    drive_pd(0);
    run_cycles(2);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
