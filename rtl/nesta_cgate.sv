module nesta_cgate (
  input  logic CK,
  input  logic EN,
  output logic GCK
);

`ifdef NESTA_CELLS
  sg13g2_lgcp_1 gate (.GCLK(GCK), .CLK(CK), .GATE(EN));
`else
  logic enable_low;

  always_latch
    if (!CK) enable_low = EN;

  assign GCK = CK & enable_low;
`endif

endmodule
