module nesta_logic (
  input  logic            CK,
  input  logic            RST_N,
  input  logic [4:0]      EN,
  input  logic [4:0]      CMP,
  output logic            PHASE,
  output logic [4:0]      ENL,
  output logic [4:0]      TRK,
  output logic [4:0]      TOP,
  output logic [4:0]      PRE,
  output logic [4:0]      CONV,
  output logic [4:0][3:0] DNP,
  output logic [4:0][3:0] DNN,
  output logic [4:0]      DOUT,
  output logic            DVALID
);

  logic            valid, run, slot_next;
  logic            cks, ckm;
  logic            bit0;
  logic [4:0]      start, alive, slot_token, mid_token, done;
  logic [4:0]      next_slot, second_slot, second_mid;
  logic [4:0][3:1] decision;

  // slot phase: slot_next is high while the next CK rising edge is a slot edge
  always_ff @(posedge CK or negedge RST_N)
    if (!RST_N) begin
      run       <= 1'b0;
      slot_next <= 1'b0;
    end else begin
      run       <= valid;
      slot_next <= run & ~slot_next;
    end

  always_ff @(negedge CK or negedge RST_N)
    if (!RST_N)
      PHASE <= 1'b0;
    else
      PHASE <= slot_next;

  nesta_cgate slot_gate (.CK(CK), .EN(slot_next),       .GCK(cks));
  nesta_cgate mid_gate  (.CK(CK), .EN(run & ~slot_next), .GCK(ckm));

  nesta_ring ring (
    .CKM(ckm), .RST_N(RST_N), .EN(EN), .SLOT_TOKEN(slot_token),
    .MID_TOKEN(mid_token), .ENL(ENL), .VALID(valid), .START(start),
    .ALIVE(alive), .NEXT_SLOT(next_slot),
    .SECOND_SLOT(second_slot), .SECOND_MID(second_mid)
  );

  for (genvar c = 0; c < 5; c++) begin : channel
    nesta_seq seq (
      .CK(CK), .CKS(cks), .CKM(ckm), .RST_N(RST_N), .START(start[c]),
      .ALIVE(alive[c]), .NEXT_SLOT(next_slot[c]), .SECOND_SLOT(second_slot[c]),
      .SECOND_MID(second_mid[c]), .BIT0(bit0), .CMP(CMP[c]),
      .TRK(TRK[c]), .TOP(TOP[c]), .PRE(PRE[c]), .CONV(CONV[c]),
      .DNP(DNP[c]), .DNN(DNN[c]), .SLOT_TOKEN(slot_token[c]),
      .MID_TOKEN(mid_token[c]), .DONE(done[c]), .DECISION(decision[c])
    );
  end

  nesta_out out (
    .CK(CK), .CKS(cks), .RST_N(RST_N), .SLOT_NEXT(slot_next),
    .DONE(done), .DECISION(decision), .CMP(CMP), .BIT0(bit0),
    .DOUT(DOUT), .DVALID(DVALID)
  );

endmodule
