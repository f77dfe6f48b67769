`timescale 1ns / 1ps

module answer (
  input  logic CLK,
  input  logic RST_N,
  input  logic TX_EN,
  input  logic TXD,
  input  logic MOD,
  output logic MODX,
  output logic ETU
);

  // reset synchroniser, clocked only until it releases
  logic [1:0] release_stages;
  logic       sync_clock;
  logic       reset_n;

  sg13g2_lgcp_1 sync_gate (.CLK(CLK), .GATE(~release_stages[1]), .GCLK(sync_clock));

  always_ff @(posedge sync_clock or negedge RST_N)
    if (!RST_N) release_stages <= 2'b00;
    else        release_stages <= {release_stages[0], 1'b1};

  assign reset_n = release_stages[1];

  // answer registers
  // the gate stays open for one clock after TX_EN falls, and that clock clears
  // the counter and the phase, so that the next answer starts at the reference
  logic       running;
  logic       answer_clock;
  logic [6:0] count;
  logic       phase;
  logic       modulation;

  sg13g2_lgcp_1 answer_gate (.CLK(CLK), .GATE(TX_EN | running), .GCLK(answer_clock));

  logic       bit_end;
  logic [6:0] count_next;
  logic       phase_next;

  assign bit_end    = count == 7'd127;
  assign count_next = TX_EN ? count + 7'd1 : 7'd0;
  assign phase_next = !TX_EN ? 1'b0 : bit_end ? !TXD : phase;

  always_ff @(posedge answer_clock or negedge reset_n)
    if (!reset_n) begin
      running    <= 1'b0;
      count      <= 7'd0;
      phase      <= 1'b0;
      modulation <= 1'b0;
    end else begin
      running    <= TX_EN;
      count      <= count_next;
      phase      <= phase_next;
      modulation <= count_next[3] ^ phase_next;
    end

  // outputs
  assign ETU  = TX_EN & bit_end;
  assign MODX = TX_EN ? modulation : MOD;

endmodule
