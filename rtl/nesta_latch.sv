module nesta_latch (
  input  logic GATE,
  input  logic RST_N,
  input  logic D,
  output logic Q
);

`ifdef NESTA_CELLS
  sg13g2_dlhrq_1 latch (.Q(Q), .D(D), .GATE(GATE), .RESET_B(RST_N));
`else
  always_latch
    if (!RST_N)
      Q = 1'b0;
    else if (GATE)
      Q = D;
`endif

endmodule
