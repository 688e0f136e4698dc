// Behavioural model of the Brinz register file for a core's RTL simulation. It follows the
// datasheet's operating modes cycle by cycle, with the published setup, hold, access, RDATA hold,
// NULLIFY width, DEAD setup and t_wake as parameters. Timing inside the cycle beyond those
// figures is not modelled. Icarus ignores specify blocks, so input timing is checked in
// procedural code on $realtime, and a late input makes unknown what the circuit could disturb.
`timescale 1ns / 1ps

// One synchronous input: when it last moved, what it held before, and which bits moved.
module brz_macro_input #(
  parameter int  WIDTH = 1,
  parameter real SETUP,
  parameter real HOLD
) (
  input logic             CLK,
  input logic [WIDTH-1:0] D
);

  // times closer than this are one time step
  localparam real STEP = 1.0e-6;

  logic [WIDTH-1:0] seen = '0;
  logic [WIDTH-1:0] previous = '0;
  logic [WIDTH-1:0] moved = '0;
  realtime moved_at = -1.0e9;
  realtime edge_at = -1.0e9;
  int unsigned hold_misses = 0;

  always @(D) begin
    // changes closer than the setup to each other are one burst
    if ($realtime - moved_at > SETUP)
      moved = '0;
    moved = moved | (D ^ seen);
    previous = seen;
    seen = D;
    moved_at = $realtime;

    // A change in the edge's own time step is the next cycle's input.
    if ($realtime > edge_at + STEP && $realtime < edge_at + HOLD + STEP)
      hold_misses++;
  end

  always @(posedge CLK)
    edge_at = $realtime;

  // The value latched by an edge now. A change in the same time step may not have been seen
  // here yet, and either way the edge takes the value before it.
  function automatic logic [WIDTH-1:0] value();
    if (D !== seen)
      return seen;
    return $realtime - moved_at < STEP ? previous : D;
  endfunction

  // bits that moved within the setup before an edge now
  function automatic logic [WIDTH-1:0] late();
    return $realtime - moved_at >= STEP && $realtime - moved_at < SETUP - STEP ? moved : '0;
  endfunction

endmodule


module brz_macro #(
  parameter real SETUP         = 0.4,
  // hold at the pins from the CLK pin at the worst corner, rounded up
  parameter real HOLD          = 0.1,
  parameter real ACCESS        = 2.55,
  parameter real RDATA_HOLD    = 1.0,
  parameter real NULLIFY_WIDTH = 0.6,
  parameter real DEAD_SETUP    = 0.5,
  parameter real T_WAKE        = 2.0
) (
  input  logic        CLK,
  input  logic [3:0]  RADDR0,
  input  logic [3:0]  RADDR1,
  input  logic [3:0]  WADDR,
  input  logic [15:0] WDATA,
  input  logic        WE,
  input  logic        ZWS,
  input  logic [15:0] DEAD,
  input  logic        NULLIFY,
  input  logic        PD,
  output logic        READY,
  output logic [15:0] RDATA0,
  output logic [15:0] RDATA1
`ifdef USE_POWER_PINS
  ,
  inout  wire         VPWR,
  inout  wire         VGND
`endif
);

  localparam logic [15:0] UNKNOWN = 16'bx;
  localparam real STEP = 1.0e-6;

  // a word powers up holding arbitrary data
  logic [15:0] memory [16];
  initial
    for (int word = 0; word < 16; word++)
      memory[word] = UNKNOWN;

  brz_macro_input #(4, SETUP, HOLD)  raddr0 (CLK, RADDR0);
  brz_macro_input #(4, SETUP, HOLD)  raddr1 (CLK, RADDR1);
  brz_macro_input #(4, SETUP, HOLD)  waddr  (CLK, WADDR);
  brz_macro_input #(16, SETUP, HOLD) wdata  (CLK, WDATA);
  brz_macro_input #(1, SETUP, HOLD)  we     (CLK, WE);
  brz_macro_input #(1, SETUP, HOLD)  zws    (CLK, ZWS);

  // the address bits that are 0 or 1
  function automatic logic [3:0] known(logic [3:0] address);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      known[bit_index] = address[bit_index] === 1'b0 || address[bit_index] === 1'b1;
  endfunction

  // every word whose address agrees with address on the bits in fixed
  task automatic lose_words(logic [3:0] address, logic [3:0] fixed);
    for (int word = 0; word < 16; word++)
      if (((word[3:0] ^ address) & fixed) === 4'b0000)
        memory[word] = UNKNOWN;
  endtask

  // Power-down sequencer

  logic    clamped = 1'b0;
  realtime released_at = -1.0e9;

  always @(posedge PD)
    READY = 1'b0;

  // The clamp lets go at once and the precharge brings RDATA low within t_wake.
  always @(negedge PD) begin
    released_at = $realtime;
    if (clamped !== 1'b0) begin
      RDATA0 = UNKNOWN;
      RDATA1 = UNKNOWN;
      RDATA0 <= #(T_WAKE) 16'h0000;
      RDATA1 <= #(T_WAKE) 16'h0000;
    end
    clamped = 1'b0;
  end

  // Nullify

  // a word is held at zero while its nullify line is high
  logic    [15:0] held = '0;
  realtime        held_at [16];
  logic    [15:0] held_from [16];
  realtime        dead_fell_at [16];
  logic           nullify_seen = 1'b0;

  initial
    for (int word = 0; word < 16; word++)
      dead_fell_at[word] = -1.0e9;

  always @(NULLIFY or DEAD) begin
    for (int word = 0; word < 16; word++) begin
      logic line;
      line = NULLIFY & DEAD[word];

      if (DEAD[word] !== 1'b0)
        dead_fell_at[word] = -1.0e9;
      else if (dead_fell_at[word] < 0.0)
        dead_fell_at[word] = $realtime;

      if (line !== 1'b0 && !held[word]) begin
        held[word] = 1'b1;
        held_at[word] = $realtime;
        held_from[word] = memory[word];
        memory[word] = line === 1'b1 ? 16'h0000 : memory[word] & UNKNOWN;
      end else if (line === 1'b0 && held[word]) begin
        // a pulse shorter than the published width can leave a word partly at 1
        held[word] = 1'b0;
        if ($realtime - held_at[word] < NULLIFY_WIDTH - STEP)
          memory[word] = held_from[word] & UNKNOWN;
      end
    end

    // a live word whose DEAD fell less than the setup before NULLIFY rose
    if (NULLIFY === 1'b1 && nullify_seen !== 1'b1)
      for (int word = 0; word < 16; word++)
        if (!held[word] && $realtime - dead_fell_at[word] < DEAD_SETUP - STEP)
          memory[word] = memory[word] & UNKNOWN;
    nullify_seen = NULLIFY;
  end

  // Cycle

  // what each port reads in this cycle, driven onto RDATA from ACCESS after the edge
  logic [15:0] read_data [2];
  logic [3:0]  write_address;
  logic        write_enable = 1'b0;

  always @(posedge CLK) begin
    logic [3:0]  read_address [2];
    logic [3:0]  address;
    logic [3:0]  address_late;
    logic [15:0] data;
    logic        zero_suppress;

    if (PD !== 1'b0) begin
      // power-down: no wordline opens, and the clamp engages at this edge
      clamped = PD;
      READY = PD === 1'b1 ? 1'b0 : 1'bx;
      write_enable = 1'b0;
      RDATA0 = PD === 1'b1 ? 16'hffff : UNKNOWN;
      RDATA1 = PD === 1'b1 ? 16'hffff : UNKNOWN;
    end else begin
      READY = 1'b1;
      read_address[0] = raddr0.value();
      read_address[1] = raddr1.value();
      address = waddr.value();
      address_late = waddr.late();
      data = wdata.value();
      write_address = address;
      write_enable = we.late() !== 1'b0 ? 1'bx : we.value();
      zero_suppress = zws.value() & (data == 16'h0000);

      // the write, in the high phase
      if (write_enable === 1'b1 && address_late === 4'b0000 && known(address) === 4'b1111) begin
        if ($isunknown(data) || $isunknown(zws.value()) || wdata.late() !== 16'h0000 ||
            (zws.late() !== 1'b0 && data == 16'h0000))
          memory[address] = UNKNOWN;
        else if (held[address])
          // written while its nullify line is high, against the rules of use
          memory[address] = UNKNOWN;
        else if (zero_suppress !== 1'b1)
          memory[address] = data;
      end else if (write_enable !== 1'b0) begin
        lose_words(address, known(address) & ~address_late);
      end

      // the reads; a read of the word written in the same cycle is undefined
      for (int port = 0; port < 2; port++) begin
        logic [3:0] late;
        late = port == 0 ? raddr0.late() : raddr1.late();
        if (late !== 4'b0000 || known(read_address[port]) !== 4'b1111 ||
            $realtime - released_at < T_WAKE - STEP)
          read_data[port] = UNKNOWN;
        else if (write_enable !== 1'b0 &&
                 ((read_address[port] ^ address) & known(address) & ~address_late) === 4'b0000)
          read_data[port] = UNKNOWN;
        else
          read_data[port] = memory[read_address[port]];
      end

      // a bit that reads 1 rises during the access time, a bit that reads 0 stays low
      RDATA0 = read_data[0] & UNKNOWN;
      RDATA1 = read_data[1] & UNKNOWN;
    end
  end

  always @(posedge CLK)
    if (PD === 1'b0) begin
      #(ACCESS);
      RDATA0 = read_data[0];
      RDATA1 = read_data[1];
    end

  // an input that moved within the hold after an edge loses what a late one would
  always @(raddr0.hold_misses) read_data[0] = UNKNOWN;
  always @(raddr1.hold_misses) read_data[1] = UNKNOWN;
  always @(waddr.hold_misses)
    if (write_enable !== 1'b0) lose_words(write_address, ~waddr.moved);
  always @(wdata.hold_misses or zws.hold_misses)
    if (write_enable !== 1'b0) memory[write_address] = UNKNOWN;
  always @(we.hold_misses)
    if (PD === 1'b0) memory[write_address] = UNKNOWN;

  // RDATA holds after the falling edge, then the precharge brings it low
  always @(negedge CLK)
    if (PD === 1'b0 && clamped === 1'b0) begin
      RDATA0 <= #(RDATA_HOLD) 16'h0000;
      RDATA1 <= #(RDATA_HOLD) 16'h0000;
    end

endmodule
