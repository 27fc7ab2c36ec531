// 4:1 multiplexer testbench
`timescale 1ns / 1ps
module tb_mux41;
  parameter real PERIOD = 5.0;
  parameter integer PASSES = 2;

  reg CK = 0;
  reg RST_N = 0;
  reg D1 = 0, D2 = 0, D3 = 0, D4 = 0;
  wire Y;

  mux41 dut (.CK(CK), .RST_N(RST_N), .D1(D1), .D2(D2), .D3(D3), .D4(D4), .Y(Y));

`ifdef SDF
  initial $sdf_annotate(`SDF, dut);
`endif

  // Load the paper's words D1 to D4, first bit on the left
  reg [7:0] words [1:4];
  reg [31:0] expected = 32'b0000_0111_0110_0000_1011_1000_1001_1001;
  reg [31:0] seen;
  integer column = 0;
  integer slot = 0;
  integer errors = 0;
  integer unknown = 0;
  integer first_slot;

  initial begin
    words[1] = 8'b00001111;
    words[2] = 8'b01100000;
    words[3] = 8'b01101000;
    words[4] = 8'b01001011;

    // Exchange two words on request, so that a test can see the check fail
    if ($test$plusargs("swap_d2_d3")) begin
      words[2] = 8'b01101000;
      words[3] = 8'b01100000;
      $display("tb: D2 and D3 exchanged");
    end
  end

  always #(PERIOD / 2) CK = ~CK;

  task present(input integer number);
    begin
      D1 = words[1][7 - number % 8];
      D2 = words[2][7 - number % 8];
      D3 = words[3][7 - number % 8];
      D4 = words[4][7 - number % 8];
    end
  endtask

  // Release the divider a tenth of a period after a falling edge, as the SDC allows, with
  // column 0 at the inputs
  initial begin
    present(0);
    repeat (4) @(negedge CK);
    #(PERIOD / 10) RST_N = 1;
    $display("tb: reset released at %0.3f ns, period %0.3f ns", $realtime, PERIOD);
  end

  // Count half periods from the first rising edge after reset: rising edge k starts half 2k - 1.
  // The divided clock falls at every even rising edge, which closes the register, so move to the
  // next column at the falling edge that follows.
  always @(posedge CK or negedge CK)
    if (RST_N) begin
      slot = slot + 1;
      if (!CK && slot % 4 == 0 && column < 8 * PASSES - 1) begin
        column = column + 1;
        present(column);
      end
    end

  // Sample Y in the middle of each half period. Column m reaches Y in half 4m + 10, after the
  // register, two low-speed latches and two high-speed latches.
  initial first_slot = 10;
  always @(posedge CK or negedge CK)
    if (RST_N) begin
      #(PERIOD / 4);
      if (slot >= first_slot && slot < first_slot + 32 * PASSES) begin
        if (Y !== 1'b0 && Y !== 1'b1)
          unknown = unknown + 1;
        seen[31 - (slot - first_slot) % 32] = Y;
        if (Y !== expected[31 - (slot - first_slot) % 32])
          errors = errors + 1;
        if ((slot - first_slot) % 32 == 31)
          $display("tb: pass %0d output %b_%b_%b_%b_%b_%b_%b_%b", (slot - first_slot) / 32 + 1,
                   seen[31:28], seen[27:24], seen[23:20], seen[19:16],
                   seen[15:12], seen[11:8], seen[7:4], seen[3:0]);
      end
    end

  initial begin
    wait (slot >= first_slot + 32 * PASSES);
    #(PERIOD / 2);
    $display("tb: expected    %b_%b_%b_%b_%b_%b_%b_%b",
             expected[31:28], expected[27:24], expected[23:20], expected[19:16],
             expected[15:12], expected[11:8], expected[7:4], expected[3:0]);
    if (errors == 0 && unknown == 0)
      $display("tb: PASS, %0d bits match", 32 * PASSES);
    else
      $display("tb: FAIL, %0d of %0d bits differ, %0d unknown", errors, 32 * PASSES, unknown);
    $finish;
  end

  initial begin
    #(PERIOD * (40 + 16 * PASSES));
    $display("tb: FAIL, timed out");
    $finish;
  end
endmodule
