// Testbench of the macro model: applies the events of +events=FILE and counts the checks
`timescale 1ns / 1ps

module brz_macro_tb;

  localparam int SET = 0, READ = 1, WORD = 2;

  logic        CLK;
  logic [3:0]  RADDR0, RADDR1, WADDR;
  logic [15:0] WDATA;
  logic        WE, ZWS;
  logic [15:0] DEAD;
  logic        NULLIFY, PD;
  logic        READY;
  logic [15:0] RDATA0, RDATA1;

  brz_macro dut (.*);

  int failures = 0;
  int checks = 0;

  task automatic set_pin(input int pin, input logic [15:0] value);
    case (pin)
      0: CLK = value[0];
      1: RADDR0 = value[3:0];
      2: RADDR1 = value[3:0];
      3: WADDR = value[3:0];
      4: WDATA = value;
      5: WE = value[0];
      6: ZWS = value[0];
      7: DEAD = value;
      8: NULLIFY = value[0];
      9: PD = value[0];
      default: $fatal(1, "no pin %0d", pin);
    endcase
  endtask

  task automatic check(input string what, input int index, input logic [15:0] seen,
                       input logic [15:0] expected);
    checks++;
    if (seen !== expected) begin
      failures++;
      $display("FAIL %0t ps %s %0d: %h, expected %h", $time, what, index, seen, expected);
    end
  endtask

  initial begin
    string path;
    int file;
    longint time_ps;
    int operation, index;
    logic [15:0] value;

    if (!$value$plusargs("events=%s", path))
      $fatal(1, "no +events=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    while ($fscanf(file, "%d %d %d %h\n", time_ps, operation, index, value) == 4) begin
      if (time_ps / 1000.0 > $realtime)
        #(time_ps / 1000.0 - $realtime);
      case (operation)
        SET: set_pin(index, value);
        READ: check("RDATA port", index, index == 0 ? RDATA0 : RDATA1, value);
        WORD: check("word", index, dut.memory[index], value);
        default: $fatal(1, "no operation %0d", operation);
      endcase
    end
    if (!$feof(file))
      $fatal(1, "unreadable line in %s", path);
    $fclose(file);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
