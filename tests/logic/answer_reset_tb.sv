`timescale 1ns / 1ps

module answer_reset_tb;

  localparam real PERIOD = 73.746;

  logic CLK = 1'b1;
  logic RST_N;
  logic TX_EN = 1'b0;
  logic TXD = 1'b0;
  logic MOD = 1'b0;
  wire  MODX;
  wire  ETU;

  answer dut (.CLK, .RST_N, .TX_EN, .TXD, .MOD, .MODX, .ETU);

  always #(PERIOD / 2) CLK = ~CLK;

  int samples = 0;
  int unknowns = 0;

  // outputs are read just before each rising edge, from the first clock of reset on
  task automatic sample_clocks(input int clocks);
    repeat (clocks) begin
      @(posedge CLK);
      #(PERIOD - 5.0);
      samples++;
      if ((^{MODX, ETU}) === 1'bx) begin
        unknowns++;
        if (unknowns <= 10) $display("FAIL at %0.1f ns: MODX %b ETU %b", $realtime, MODX, ETU);
      end
    end
  endtask

  task automatic launch(input logic rst_n, input logic tx_en, input logic txd, input logic mod);
    @(posedge CLK);
    #10.0;
    RST_N = rst_n;
    TX_EN = tx_en;
    TXD = txd;
    MOD = mod;
  endtask

  initial begin
    // power-up with every register unknown, the reset asserted after 1 ns, then MOD high
    #1.0;
    RST_N = 1'b0;
    sample_clocks(2);
    launch(1'b0, 1'b0, 1'b0, 1'b1);
    sample_clocks(2);

    // TX_EN already high while the reset holds
    launch(1'b0, 1'b1, 1'b1, 1'b0);
    sample_clocks(3);

    // release with TX_EN high, an answer of three bits, then idle
    launch(1'b1, 1'b1, 1'b0, 1'b0);
    sample_clocks(300);
    launch(1'b1, 1'b1, 1'b1, 1'b0);
    sample_clocks(200);
    launch(1'b1, 1'b0, 1'b1, 1'b1);
    sample_clocks(10);

    // reset again mid-answer, and a second release
    launch(1'b1, 1'b1, 1'b0, 1'b0);
    sample_clocks(150);
    launch(1'b0, 1'b1, 1'b0, 1'b0);
    sample_clocks(3);
    launch(1'b1, 1'b0, 1'b0, 1'b1);
    sample_clocks(20);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    if (samples == 0) $display("FAIL: no samples were taken");
    $finish;
  end

endmodule
