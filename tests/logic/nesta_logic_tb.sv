`timescale 1ns / 1ps

module nesta_edge_watch #(parameter bit FALLING = 0) (
  input logic SIGNAL
);

  realtime last_change = -1.0;

  // an analog-facing output may change only on its own CK edge, and once
  always @(SIGNAL)
    if (nesta_logic_tb.watching) begin
      nesta_logic_tb.checks++;
      if ($realtime != (FALLING ? nesta_logic_tb.last_fall : nesta_logic_tb.last_rise)
          || $realtime == last_change) begin
        nesta_logic_tb.failures++;
        if (nesta_logic_tb.failures <= 20)
          $display("edge fault %m at %0.3f ns", $realtime);
      end
      last_change = $realtime;
    end

endmodule

module nesta_logic_tb;

  logic            CK = 1'b0;
  logic            RST_N;
  logic [4:0]      EN;
  logic [4:0]      CMP = '0;
  logic            PHASE;
  logic [4:0]      ENL, TRK, TOP, PRE, CONV, DOUT;
  logic [4:0][3:0] DNP, DNN;
  logic            DVALID;
  logic [19:0]     dnp_flat, dnn_flat;

  int      failures = 0;
  int      checks = 0;
  bit      watching = 0;
  bit      active = 0;
  int      case_id = 0;
  realtime last_rise = -1.0, last_fall = -1.0;

  nesta_logic dut (.*);

  assign dnp_flat = DNP;
  assign dnn_flat = DNN;

  always #2.5 CK = ~CK;

  always @(posedge CK) last_rise = $realtime;
  always @(negedge CK) last_fall = $realtime;

  for (genvar c = 0; c < 5; c++) begin : watch
    nesta_edge_watch #(0) trk  (TRK[c]);
    nesta_edge_watch #(0) pre  (PRE[c]);
    nesta_edge_watch #(0) conv (CONV[c]);
    nesta_edge_watch #(1) top  (TOP[c]);
    for (genvar b = 0; b < 4; b++) begin : bits
      nesta_edge_watch #(0) dnp (DNP[c][b]);
      nesta_edge_watch #(0) dnn (DNN[c][b]);
    end
  end
  nesta_edge_watch #(1) phase_watch (PHASE);

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20)
        $display("fail at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // channel model: ideal SAR on a held value in LSB, code + 0.5
  real        held [5];
  int         held_code [5];
  int         next_code = 0;
  int         order [$];
  int         order_index;
  logic [4:0] latched;
  int         expected_code [$];
  realtime    expected_time [$];
  int         samples, words;
  realtime    first_sample;
  realtime    release_time;

  function automatic int threshold(input int c);
    int level = 16;
    for (int b = 0; b < 4; b++)
      level += (int'(dnn_flat[4*c+b]) - int'(dnp_flat[4*c+b])) << b;
    return level;
  endfunction

  // strobe at CK falling while CONV is high
  always @(negedge CK)
    for (int c = 0; c < 5; c++)
      if (CONV[c]) CMP[c] <= (held[c] > threshold(c));

  // the latch output is of no use after the capturing edge, so spoil it
  always @(posedge CK) begin
    #1;
    CMP = ~CMP;
  end

  // sampling edge: slot edge with the channel's TOP high
  always @(posedge CK)
    if (active && RST_N && PHASE) begin
      int sampled;
      sampled = 0;
      for (int c = 0; c < 5; c++)
        if (TOP[c]) begin
          sampled++;
          held_code[c] = next_code;
          held[c] = next_code + 0.5;
          expected_code.push_back(next_code);
          expected_time.push_back($realtime);
          next_code = (next_code * 5 + 3) % 32;
          check(c == order[order_index], $sformatf("channel %0d sampled out of order", c));
          order_index = (order_index + 1) % order.size();
          if (samples == 0) first_sample = $realtime;
          samples++;
        end
      check(sampled <= 1, "more than one channel sampled");
      check(samples == 0 || sampled == 1, "slot without a sample");
    end

  // word user clocked by CK
  logic [4:0] previous_dout;
  logic       previous_dvalid;
  always @(posedge CK)
    if (active && RST_N) begin
      if (DVALID) begin
        check(expected_code.size() > 0, "word without a sample");
        if (expected_code.size() > 0) begin
          check(DOUT == expected_code[0],
                $sformatf("word %0d, expected %0d", DOUT, expected_code[0]));
          check($realtime - expected_time[0] == 35.0, "word latency");
          void'(expected_code.pop_front());
          void'(expected_time.pop_front());
        end
        check(!previous_dvalid, "DVALID longer than one period");
        words++;
      end else begin
        check(DOUT == previous_dout, "DOUT changed without DVALID");
      end
      previous_dout = DOUT;
      previous_dvalid = DVALID;
    end

  // per-channel sequence, from the rise of TRK at -10 ns to +30 ns
  task automatic follow(input int c, input int id);
    realtime start = $realtime;
    realtime d;
    int code;
    bit [4:0] b;
    for (int k = -4; k <= 12; k++)
      for (int side = -1; side <= 1; side += 2) begin
        d = 2.5 * k + 0.5 * side;
        if (d <= -10.0 || d >= 30.0) continue;
        #(start + 10.0 + d - $realtime);
        if (!active || id != case_id) return;
        code = held_code[c];
        b = code[4:0];
        check(TRK[c]  == (d < 5.0),  $sformatf("TRK%0d at %0.1f", c, d));
        check(PRE[c]  == (d < -5.0), $sformatf("PRE%0d at %0.1f", c, d));
        check(TOP[c]  == (d > -7.5 && d < 2.5), $sformatf("TOP%0d at %0.1f", c, d));
        check(CONV[c] == (d > 5.0),  $sformatf("CONV%0d at %0.1f", c, d));
        for (int j = 4; j >= 1; j--) begin
          realtime taken = 5.0 * (6 - j);
          check(dnn_flat[4*c+j-1] == (d > taken &&  b[j]), $sformatf("DNN%0d_%0d at %0.1f", c, j-1, d));
          check(dnp_flat[4*c+j-1] == (d > taken && !b[j]), $sformatf("DNP%0d_%0d at %0.1f", c, j-1, d));
        end
      end
  endtask

  for (genvar c = 0; c < 5; c++) begin : follower
    always @(posedge TRK[c])
      if (active) fork follow(c, case_id); join_none
  end

  // a channel rests with PRE high until its first track
  bit [4:0] tracked;
  for (genvar c = 0; c < 5; c++) begin : first_track
    always @(posedge TRK[c])
      if (active) tracked[c] = 1'b1;
  end

  // disabled channels and idle converter
  always @(posedge CK)
    if (active && RST_N) begin : idle_check
      #0.5;
      if (!active) disable idle_check;
      for (int c = 0; c < 5; c++)
        if (!latched[c] || $countones(latched) < 4) begin
          check(!TRK[c] && !TOP[c] && !CONV[c] && PRE[c] && dnp_flat[4*c+:4] == '0 && dnn_flat[4*c+:4] == '0,
                $sformatf("channel %0d not idle", c));
        end
      if ($countones(latched) >= 4)
        for (int c = 0; c < 5; c++)
          if (latched[c] && !tracked[c])
            check(!TRK[c] && !TOP[c] && !CONV[c] && PRE[c] && dnp_flat[4*c+:4] == '0 && dnn_flat[4*c+:4] == '0,
                  $sformatf("channel %0d not at rest before its first track", c));
      if ($countones(latched) < 4)
        check(!PHASE && !DVALID && DOUT == '0, "converter not idle");
      check(ENL == latched, "ENL differs from the latched enables");
    end

  task automatic run(input logic [4:0] enables, input logic [4:0] later, input int slots);
    active = 0;
    watching = 0;
    RST_N = 1'b0;
    EN = enables;
    case_id++;
    repeat (4) @(posedge CK);
    @(negedge CK);
    #1.3;
    latched = enables;
    order.delete();
    for (int c = 0; c < 5; c++)
      if (enables[c]) order.push_back(c);
    order_index = 0;
    tracked = '0;
    expected_code.delete();
    expected_time.delete();
    samples = 0;
    words = 0;
    previous_dout = DOUT;
    previous_dvalid = 1'b0;
    RST_N = 1'b1;
    release_time = $realtime;
    active = 1;
    #0.1;
    watching = 1;
    repeat (slots / 2) @(posedge CK);
    EN = later;
    repeat (slots * 2 - slots / 2) @(posedge CK);
    #0.2;
    if ($countones(enables) >= 4) begin
      check(samples >= slots - 3, $sformatf("%0d samples in %0d slots", samples, slots));
      check(words >= slots - 6, $sformatf("%0d words in %0d slots", words, slots));
      // first channel gets its full 10 ns of TRK after the third CK rise
      check(first_sample - release_time > 10.0 && first_sample - release_time < 26.0,
            $sformatf("first sample %0.1f ns after release", first_sample - release_time));
    end else begin
      check(samples == 0 && words == 0, "idle converter sampled");
    end
    active = 0;
    watching = 0;
  endtask

  initial begin
    RST_N = 1'b0;
    EN = 5'b01111;
    run(5'b01111, 5'b01111, 30);
    run(5'b11011, 5'b11011, 30);
    run(5'b11111, 5'b11111, 30);
    run(5'b01111, 5'b11011, 30);
    run(5'b11011, 5'b01111, 30);
    run(5'b00111, 5'b00111, 20);
    run(5'b00000, 5'b11111, 20);
    run(5'b10100, 5'b11111, 20);
    run(5'b10001, 5'b10001, 20);
    run(5'b11110, 5'b11110, 30);
    if (checks == 0) $fatal(1, "no checks ran");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
