// Power-down sequencer of the Brinz register file. PD high disables the
// precharge and the wordlines at once, and the bitline clamp follows at the
// next rising edge. PD low releases the clamp and enables the wordlines at
// once, the precharge comes back as soon as the clamp is off, and READY rises
// at the first rising edge after the release.
module brz_sequencer (
  input  logic CLK,
  input  logic PD,
  output logic PRE_EN,
  output logic WL_EN,
  output logic CLAMP_IN,
  output logic READY
);

  // clamp, cleared at once by release
  always_ff @(posedge CLK or negedge PD)
    if (!PD)
      CLAMP_IN <= 1'b0;
    else
      CLAMP_IN <= 1'b1;

  // ready, cleared at once by power-down
  always_ff @(posedge CLK or posedge PD)
    if (PD)
      READY <= 1'b0;
    else
      READY <= 1'b1;

  assign WL_EN  = !PD;
  assign PRE_EN = !PD && !CLAMP_IN;

endmodule
