module nesta_cosim (
  input  logic [11:0] DIN,
  output logic [23:0] DOUT_HIGH,
  output logic [23:0] DOUT_MID,
  output logic [23:0] DOUT_LOW
);

  // d_cosim reads vectors of at most 32 bits, so the 72 outputs are split in three
  logic [71:0] outputs;

  nesta_logic logic_core (
    .CK(DIN[11]), .RST_N(DIN[10]), .EN(DIN[9:5]), .CMP(DIN[4:0]),
    .PHASE(outputs[71]), .ENL(outputs[70:66]), .TRK(outputs[65:61]),
    .TOP(outputs[60:56]), .PRE(outputs[55:51]), .CONV(outputs[50:46]),
    .DNP(outputs[45:26]), .DNN(outputs[25:6]), .DOUT(outputs[5:1]),
    .DVALID(outputs[0])
  );

  assign {DOUT_HIGH, DOUT_MID, DOUT_LOW} = outputs;

endmodule
