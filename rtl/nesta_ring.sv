module nesta_ring (
  input  logic       CKM,
  input  logic       RST_N,
  input  logic [4:0] EN,
  input  logic [4:0] SLOT_TOKEN,
  input  logic [4:0] MID_TOKEN,
  output logic [4:0] ENL,
  output logic       VALID,
  output logic [4:0] START,
  output logic [4:0] ALIVE,
  output logic [4:0] NEXT_SLOT,
  output logic [4:0] SECOND_SLOT,
  output logic [4:0] SECOND_MID
);

  logic [4:0] first;
  logic       empty, wrapped, last_token;

  // enables follow EN while RST_N is low and hold from its release
  always_latch
    if (!RST_N) ENL = EN;

  always_comb begin
    int count;
    count = 0;
    for (int i = 0; i < 5; i++)
      count = count + int'(ENL[i]);
    VALID = (count >= 4);
  end

  // With four or five channels enabled the lowest is channel 0 or 1. It takes
  // the first slot token while no channel holds the mid token.
  assign first = {3'b000, ~ENL[0], ENL[0]};
  assign empty = ~|MID_TOKEN;

  // A channel is alive from its first sampling edge. In the first rotation
  // that is when a higher channel takes the slot token. The highest enabled
  // channel instead waits for wrapped, which rises half a slot before its
  // sampling edge, once the neighbour tokens of every channel are in order.
  assign last_token = SLOT_TOKEN[4] | (~ENL[4] & SLOT_TOKEN[3]);

  nesta_latch wrap_latch (.GATE(CKM), .RST_N(RST_N), .D(wrapped | last_token), .Q(wrapped));

  for (genvar c = 0; c < 5; c++) begin : rise
    assign ALIVE[c] = ENL[c] & (wrapped | (|(SLOT_TOKEN >> (c + 1))));
  end

  // A channel takes the slot token one slot before its sampling edge, when
  // the previous enabled channel holds the mid token, and keeps it for two
  // slots. The channels follow in ascending cyclic order. At most one channel
  // is disabled and its tokens stay low, so the neighbours are at most two
  // places away.
  for (genvar c = 0; c < 5; c++) begin : view
    localparam int Down2 = (c + 3) % 5;
    localparam int Down1 = (c + 4) % 5;
    localparam int Up1   = (c + 1) % 5;
    localparam int Up2   = (c + 2) % 5;
    localparam int Up3   = (c + 3) % 5;

    logic previous;

    assign previous       = MID_TOKEN[Down1] | (~ENL[Down1] & MID_TOKEN[Down2]);
    assign START[c]       = ENL[c] & (previous | (empty & first[c]));
    assign NEXT_SLOT[c]   = SLOT_TOKEN[Up1] | (~ENL[Up1] & SLOT_TOKEN[Up2]);
    assign SECOND_SLOT[c] = (ENL[Up1] & SLOT_TOKEN[Up2])
                          | (~(ENL[Up1] & ENL[Up2]) & SLOT_TOKEN[Up3]);
    assign SECOND_MID[c]  = (ENL[Up1] & MID_TOKEN[Up2])
                          | (~(ENL[Up1] & ENL[Up2]) & MID_TOKEN[Up3]);
  end

endmodule
