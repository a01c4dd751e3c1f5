// Reset test of culsbpll_ctrl: counts unknown outputs at every ref cycle from reset on
`timescale 1ns / 1ps

module reset_tb;

  localparam int Cycles = 20000;
  localparam int Seed = 20261220;

  logic clk = 1'b0;
  logic fb = 1'b0;
  logic rst_n = 1'b1;
  logic sel = 1'b0;
  logic wr = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'd0;

  logic [7:0] rdata;
  logic en, preset, pump_en, rstb, locked, cal_fail;
  logic [1:0] band, ratio;

  culsbpll_ctrl dut (.*);

  // ref at 50 MHz, fb free-running and unrelated to it
  always #10 clk = !clk;
  always #3.217 fb = !fb;

  int unsigned seed = Seed;
  int unknowns = 0;
  int checked = 0;
  // Unknown outputs, just after each ref edge and just before the next
  task automatic check_outputs();
    logic [18:0] sampled;
    sampled = {rdata, en, preset, pump_en, rstb, locked, cal_fail, band, ratio};
    checked++;
    for (int i = 0; i < $bits(sampled); i++)
      if ($isunknown(sampled[i])) unknowns++;
  endtask

  // Reset asserted from 1 ns, released away from a ref edge, and pulsed again halfway
  initial begin
    #1 rst_n = 1'b0;
    #72 rst_n = 1'b1;
    #(Cycles * 10 + 5.5) rst_n = 1'b0;
    #47.25 rst_n = 1'b1;
  end

  initial begin
    void'($urandom(seed));

    for (int cycle = 0; cycle < Cycles; cycle++) begin
      @(posedge clk);
      #1 check_outputs();

      // Random bus traffic, a write or read in about one cycle of eight
      sel = 1'b0;
      wr = 1'b0;
      if ($urandom % 8 == 0) begin
        sel = 1'b1;
        wr = $urandom % 2;
        addr = $urandom % 4;
        wdata = $urandom;
        if (addr == 2'd0 && $urandom % 4 != 0) wdata[0] = 1'b1;
      end

      #17 check_outputs();
    end

    $display("reset_checks = %0d", checked);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
