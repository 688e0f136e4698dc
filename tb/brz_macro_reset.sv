// Reset test of the macro model: after power-up under PD and a nullify of every word, nothing
// but RDATA before the first read may be unknown
`timescale 1ns / 1ps

module brz_macro_reset;

  localparam real PERIOD = 10.0;

  logic        CLK;
  logic [3:0]  RADDR0, RADDR1, WADDR;
  logic [15:0] WDATA;
  logic        WE, ZWS;
  logic [15:0] DEAD;
  logic        NULLIFY, PD;
  logic        READY;
  logic [15:0] RDATA0, RDATA1;

  brz_macro dut (.*);

  int samples = 0;
  int unknowns = 0;
  realtime first_read = 1.0e9;

  // every 0.25 ns from 0.5 ns, the words and READY, and RDATA once the first read is valid
  initial begin
    #0.5;
    forever begin
      logic unknown;
      unknown = $isunknown(READY);
      for (int word = 0; word < 16; word++)
        unknown |= $isunknown(dut.memory[word]);
      if ($realtime >= first_read)
        unknown |= $isunknown({RDATA0, RDATA1});
      samples++;
      if (unknown) begin
        unknowns++;
        $display("UNKNOWN %0t ps: READY %b RDATA0 %h RDATA1 %h", $time, READY, RDATA0, RDATA1);
      end
      #0.25;
    end
  end

  always #(PERIOD / 2) CLK = !CLK;

  initial begin
    // driven from time zero, PD high and every word dead
    CLK = 1'b0;
    {RADDR0, RADDR1, WADDR, WDATA, WE, ZWS} = {4'd0, 4'd1, 4'd0, 16'h0000, 1'b0, 1'b0};
    DEAD = 16'hffff;
    NULLIFY = 1'b1;
    PD = 1'b1;

    // one edge with PD high, then every word released and PD low in the low phase
    #(1.6 * PERIOD);
    NULLIFY = 1'b0;
    DEAD = 16'h0000;
    PD = 1'b0;

    // reads of words 0 and 1, valid from the access time after the next edge but one
    @(posedge CLK);
    @(posedge CLK);
    first_read = $realtime + dut.ACCESS;
    WE = 1'b1;
    WADDR = 4'd2;
    WDATA = 16'h00ff;
    repeat (4) @(posedge CLK);
    #(PERIOD / 2);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
