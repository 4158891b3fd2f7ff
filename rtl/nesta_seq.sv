module nesta_seq (
  input  logic       CK,
  input  logic       CKS,
  input  logic       CKM,
  input  logic       RST_N,
  input  logic       START,
  input  logic       ALIVE,
  input  logic       NEXT_SLOT,
  input  logic       SECOND_SLOT,
  input  logic       SECOND_MID,
  input  logic       BIT0,
  input  logic       CMP,
  output logic       TRK,
  output logic       TOP,
  output logic       PRE,
  output logic       CONV,
  output logic [3:0] DNP,
  output logic [3:0] DNN,
  output logic       SLOT_TOKEN,
  output logic       MID_TOKEN,
  output logic       DONE,
  output logic [3:1] DECISION
);

  // With s the sampling edge in slots, SLOT_TOKEN is high from s-1 to s+1,
  // MID_TOKEN from s-0.5 to s+0.5, NEXT_SLOT from s to s+2, SECOND_SLOT from
  // s+1 to s+3 and SECOND_MID from s+1.5 to s+2.5. Every output below is a
  // gate whose inputs change on different edges, or whose other inputs hold
  // it steady while two of them change.
  logic held3, held2, held1, held0;

  always_ff @(posedge CKS or negedge RST_N)
    if (!RST_N)
      SLOT_TOKEN <= 1'b0;
    else
      SLOT_TOKEN <= START | (SLOT_TOKEN & MID_TOKEN);

  // CKM is never high at a slot edge and the latch input changes only at
  // slot edges, so the latch acts as a register on the mid-slot edges
  nesta_latch mid_latch (.GATE(CKM), .RST_N(RST_N), .D(SLOT_TOKEN & ~NEXT_SLOT), .Q(MID_TOKEN));

  // top-plate switch, opened by the falling edge after each slot edge
  always_latch
    if (!CKS) TOP = SLOT_TOKEN & ~NEXT_SLOT;

  assign TRK  = SLOT_TOKEN & (MID_TOKEN | ~NEXT_SLOT);
  assign PRE  = ~MID_TOKEN & (~ALIVE | (SLOT_TOKEN & ~NEXT_SLOT));
  assign CONV = ALIVE & ~MID_TOKEN & (NEXT_SLOT | SECOND_SLOT);

  // Neighbour tokens seen before the first sample of a channel belong to the
  // start of the rotation, so ALIVE masks them.
  assign held3 = ALIVE & SECOND_SLOT;
  assign held2 = held3 & (SECOND_MID | ~NEXT_SLOT);
  assign held1 = held3 & ~NEXT_SLOT;
  assign held0 = held1 & ~SECOND_MID;
  assign DONE  = held1;

  // Each decision latch follows CMP while its bit is undecided and closes on
  // the capturing edge, so it is settled before its DN gate opens.
  always_latch
    if (!(CKS | held3)) DECISION[3] = CMP;

  always_latch
    if (!(CK | held2)) DECISION[2] = CMP;

  always_latch
    if (!(CKS | held1)) DECISION[1] = CMP;

  assign DNN = {held3, held2, held1, held0} & {DECISION, BIT0};
  assign DNP = {held3, held2, held1, held0} & ~{DECISION, BIT0};

endmodule
