// Register-file testbench
// One fixed write and read sequence for both builds: every word is written first, then each cycle
// writes with a chance of one in four and reads every cycle, every other cycle the word written
// last. Inputs move a fifth of the period after the rising edge and rdata is printed a fifth of the
// period before the next one, as blocks/regfile/regfile.sdc budgets the ports.
// Plusargs: +period=NS (default 6.5), +cycles=N (default 200), +seed=N (default 1), +vcd=FILE.
`timescale 1ns / 1ps
module tb_regfile;
  reg clk = 0;
  reg we = 0;
  reg [1:0] waddr = 0;
  reg [7:0] wdata = 0;
  reg [1:0] raddr = 0;
  wire [7:0] rdata;
  real period;
  integer cycles, seed, cycle, writes;
  reg [1:0] last;
  reg wrote;          // the last edge wrote word last
  reg [8*256-1:0] vcd;

  regfile dut (.clk(clk), .we(we), .waddr(waddr), .wdata(wdata), .raddr(raddr), .rdata(rdata));

`ifdef SDF
  initial $sdf_annotate(`SDF, dut);
`endif

  initial begin
    if (!$value$plusargs("period=%f", period)) period = 6.5;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
    writes = 0;
    last = 0;
    wrote = 0;
    // Each pass sets the inputs of the next rising edge, a fifth of the period after the last one,
    // and prints rdata a fifth of the period before the next one. The first four edges write
    // words 0 to 3, so rdata is printed from the fifth pass on.
    for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
      #(0.2 * period);
      if (cycle < 4) begin
        we = 1;
        waddr = cycle;
        wdata = $random(seed);
      end else begin
        we = ($random(seed) & 3) == 0;
        waddr = $random(seed);
        wdata = $random(seed);
      end
      // Every other cycle read the word that the last write wrote
      raddr = (cycle % 2) ? last : $random(seed);
      #(0.3 * period) clk = 0;
      #(0.3 * period);
      // Mark a read of the word that the edge before wrote
      if (cycle >= 4 && wrote && raddr == last)
        $display("tb: cycle %0d raddr %0d rdata %02h fresh", cycle, raddr, rdata);
      else if (cycle >= 4)
        $display("tb: cycle %0d raddr %0d rdata %02h", cycle, raddr, rdata);
      wrote = we;
      if (we) begin
        last = waddr;
        writes = writes + 1;
      end
      #(0.2 * period) clk = 1;
    end
    $display("tb: done, %0d cycles, %0d writes", cycles, writes);
    $finish;
  end
endmodule
