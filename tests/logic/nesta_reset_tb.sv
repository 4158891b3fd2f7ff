`timescale 1ns / 1ps

module nesta_reset_tb;

  logic            CK = 1'b0;
  logic            RST_N;
  logic [4:0]      EN = 5'b01111;
  logic [4:0]      CMP = 5'b10110;
  logic            PHASE;
  logic [4:0]      ENL, TRK, TOP, PRE, CONV, DOUT;
  logic [4:0][3:0] DNP, DNN;
  logic            DVALID;

  nesta_logic dut (.*);

  always #2.5 CK = ~CK;

  logic [71:0] outputs, unknown = '0;
  int          samples = 0;

  assign outputs = {PHASE, ENL, TRK, TOP, PRE, CONV, DNP, DNN, DOUT, DVALID};

  // sample every output bit on both clock phases, in reset and after release
  initial begin
    RST_N = 1'b0;
    #1;
    repeat (8) begin
      #1.2;
      for (int i = 0; i < 72; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      samples++;
    end
    RST_N = 1'b1;
    repeat (80) begin
      #1.25;
      for (int i = 0; i < 72; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      samples++;
    end
    if (samples == 0) $fatal(1, "no samples taken");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  always @(negedge CK) CMP <= {CMP[3:0], CMP[4]};

endmodule
