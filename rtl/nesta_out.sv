module nesta_out (
  input  logic            CK,
  input  logic            CKS,
  input  logic            RST_N,
  input  logic            SLOT_NEXT,
  input  logic [4:0]      DONE,
  input  logic [4:0][3:1] DECISION,
  input  logic [4:0]      CMP,
  output logic            BIT0,
  output logic [4:0]      DOUT,
  output logic            DVALID
);

  logic [4:0] word;
  logic       done_cmp;

  // one channel at most is in its last slot, and none before the first word
  always_comb begin
    word = '0;
    for (int c = 0; c < 5; c++)
      if (DONE[c]) word = word | {DECISION[c], 1'b0, CMP[c]};
  end

  assign done_cmp = word[0];

  // The last DN bit is taken on the mid-slot edge of that slot and read on the
  // next slot edge, so one latch that closes on every mid-slot edge and holds
  // for the following half slot serves all channels.
  always_latch
    if (!(CK | SLOT_NEXT)) BIT0 = done_cmp;

  always_ff @(posedge CKS or negedge RST_N)
    if (!RST_N)
      DOUT <= '0;
    else
      DOUT <= {word[4:2], BIT0, word[0]};

  // strobe for the first CK period of each word
  always_ff @(posedge CK or negedge RST_N)
    if (!RST_N)
      DVALID <= 1'b0;
    else
      DVALID <= SLOT_NEXT & |DONE;

endmodule
