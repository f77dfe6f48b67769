`timescale 1ns / 1ps

module answer_tb;

  localparam real PERIOD = 73.746;
  localparam real LAUNCH = 10.0;
  localparam real SAMPLE = 60.0;
  localparam int  BIT_CLOCKS = 128;
  localparam logic [7:0] CHAIN_PATTERN = 8'b0100_0101;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic TX_EN = 1'b0;
  logic TXD = 1'b1;
  logic MOD = 1'b0;
  wire  MODX;
  wire  ETU;

  answer dut (.CLK, .RST_N, .TX_EN, .TXD, .MOD, .MODX, .ETU);

  always #(PERIOD / 2) CLK = ~CLK;

  int checks = 0;
  int failures = 0;
  int cycle = 0;
  integer seed = 20231;

  // reference model: position in the bit time, phase and the two synchroniser stages
  int position = 0;
  bit phase = 1'b0;
  bit [1:0] stages = 2'b00;

  function automatic bit subcarrier(int at);
    return ((at / 8) % 2) == 1;
  endfunction

  function automatic bit expected_modx();
    if (!TX_EN) return MOD;
    return subcarrier(position) ^ phase;
  endfunction

  function automatic bit expected_etu();
    return TX_EN && position == BIT_CLOCKS - 1;
  endfunction

  task automatic model_clear();
    stages = 2'b00;
    position = 0;
    phase = 1'b0;
  endtask

  task automatic model_edge();
    bit released;
    released = stages[1];
    if (RST_N) stages = {stages[0], 1'b1};
    if (released) begin
      if (!TX_EN) begin
        position = 0;
        phase = 1'b0;
      end else begin
        if (position == BIT_CLOCKS - 1) phase = !TXD;
        position = (position + 1) % BIT_CLOCKS;
      end
    end
  endtask

  task automatic expect_bit(input string what, input logic seen, input bit wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("FAIL cycle %0d: %s is %b, expected %b (tx_en %b, position %0d, phase %b)",
                 cycle, what, seen, wanted, TX_EN, position, phase);
    end
  endtask

  task automatic check_outputs();
    expect_bit("MODX", MODX, expected_modx());
    expect_bit("ETU", ETU, expected_etu());
  endtask

  // one clock: the model takes the edge with the pins as they stand, new pins follow
  // LAUNCH after the edge as from the core's registers, outputs are read before the next edge
  task automatic step(input bit tx_en, input bit txd, input bit mod);
    @(posedge CLK);
    cycle++;
    model_edge();
    #(LAUNCH);
    TX_EN = tx_en;
    TXD = txd;
    MOD = mod;
    #(SAMPLE - LAUNCH);
    check_outputs();
  endtask

  task automatic idle(input int clocks, input bit toggle_mod);
    for (int i = 0; i < clocks; i++)
      step(1'b0, TXD, toggle_mod ? !MOD : MOD);
  endtask

  // an answer: TX_EN rises, TXD for each following bit is set half a bit time after the
  // ETU pulse that ends the bit before, and TX_EN falls after the ETU pulse of the last bit
  task automatic answer_bits(input logic [31:0] bits, input int bits_count, input int stop_after);
    int clocks;
    int total;
    total = (bits_count + 1) * BIT_CLOCKS;
    if (stop_after > 0 && stop_after < total) total = stop_after;
    step(1'b1, bits_count > 0 ? bits[0] : 1'b1, MOD);
    check_reference_bit();
    for (clocks = 1; clocks < total; clocks++) begin
      bit txd;
      txd = TXD;
      if (clocks % BIT_CLOCKS == BIT_CLOCKS / 2 && clocks / BIT_CLOCKS < bits_count)
        txd = bits[clocks / BIT_CLOCKS];
      step(1'b1, txd, MOD);
      if (clocks < BIT_CLOCKS) expect_bit("MODX in the reference bit", MODX, subcarrier(clocks));
    end
    step(1'b0, TXD, MOD);
  endtask

  // every answer must begin with a whole bit time of the reference phase
  task automatic check_reference_bit();
    checks++;
    if (TX_EN !== 1'b1 || MODX !== 1'b0 || position != 0 || phase != 1'b0) begin
      failures++;
      $display("FAIL cycle %0d: answer starts at position %0d with phase %b and MODX %b",
               cycle, position, phase, MODX);
    end
  endtask

  task automatic random_answer(input int bits_count, input bit toggle_txd);
    if (!toggle_txd) begin
      answer_bits($random(seed), bits_count, 0);
    end else begin
      // TXD changes at random clocks; the model samples it exactly as the logic must
      step(1'b1, $random(seed) & 1, MOD);
      check_reference_bit();
      for (int clocks = 1; clocks < (bits_count + 1) * BIT_CLOCKS; clocks++)
        step(1'b1, $random(seed) & 1, MOD);
      step(1'b0, TXD, MOD);
    end
  endtask

  int etu_last;
  int etu_errors;
  always @(negedge CLK) begin
    if (TX_EN !== 1'b1 || RST_N !== 1'b1) etu_last = -1;
    else if (ETU === 1'b1) begin
      if (etu_last >= 0 && cycle - etu_last != BIT_CLOCKS) etu_errors++;
      etu_last = cycle;
    end
  end

  initial begin
    etu_last = -1;
    etu_errors = 0;

    // power-up in reset, then MOD toggling while idle
    RST_N = 1'b0;
    model_clear();
    repeat (3) step(1'b0, 1'b1, 1'b0);
    @(posedge CLK);
    cycle++;
    model_edge();
    #(LAUNCH);
    RST_N = 1'b1;
    #(SAMPLE - LAUNCH);
    check_outputs();
    idle(6, 1'b1);

    // the chain's pattern, which ends in 0, and a second answer at once
    // first bit first: 1 0 1 0 0 0 1 0
    step(1'b1, 1'b1, MOD);
    check_reference_bit();
    for (int clocks = 1; clocks < 9 * BIT_CLOCKS; clocks++) begin
      bit txd;
      txd = TXD;
      if (clocks % BIT_CLOCKS == BIT_CLOCKS / 2 && clocks / BIT_CLOCKS < 8)
        txd = CHAIN_PATTERN[clocks / BIT_CLOCKS];
      step(1'b1, txd, MOD);
      if (clocks < BIT_CLOCKS) expect_bit("MODX in the reference bit", MODX, subcarrier(clocks));
    end
    // the last bit is 0: the phase is inverted up to here
    checks++;
    if (phase != 1'b1) begin
      failures++;
      $display("FAIL cycle %0d: the pattern should end in the inverted phase", cycle);
    end
    step(1'b0, 1'b1, MOD);
    step(1'b1, 1'b1, MOD);
    check_reference_bit();
    for (int clocks = 1; clocks < 2 * BIT_CLOCKS; clocks++) begin
      step(1'b1, 1'b1, MOD);
      if (clocks < BIT_CLOCKS) expect_bit("MODX in the second reference bit", MODX, subcarrier(clocks));
    end
    step(1'b0, 1'b1, MOD);
    idle(5, 1'b1);

    // TX_EN falls mid-bit with the phase inverted, then a whole answer
    answer_bits(32'b00, 2, BIT_CLOCKS + 70);
    idle(2, 1'b1);
    answer_bits(32'b011, 3, 0);
    idle(3, 1'b0);

    // TX_EN falls one clock into an answer, and a long idle with MOD toggling
    answer_bits(32'b00, 2, 1);
    idle(40, 1'b1);

    // RST_N asserted mid-answer between edges, held, released with TX_EN still high
    step(1'b1, 1'b0, MOD);
    for (int clocks = 1; clocks < BIT_CLOCKS + 90; clocks++) step(1'b1, clocks > 64, MOD);
    @(posedge CLK);
    cycle++;
    model_edge();
    #(LAUNCH);
    #(20.0);
    RST_N = 1'b0;
    model_clear();
    #(SAMPLE - LAUNCH - 20.0);
    check_outputs();
    repeat (4) step(1'b1, 1'b0, MOD);
    @(posedge CLK);
    cycle++;
    model_edge();
    #(LAUNCH);
    RST_N = 1'b1;
    #(SAMPLE - LAUNCH);
    check_outputs();
    for (int clocks = 0; clocks < 3 * BIT_CLOCKS; clocks++) step(1'b1, clocks % 128 < 40, MOD);
    step(1'b0, 1'b1, MOD);
    idle(4, 1'b1);

    // reset while idle
    @(posedge CLK);
    cycle++;
    model_edge();
    #(LAUNCH + 5.0);
    RST_N = 1'b0;
    model_clear();
    #(SAMPLE - LAUNCH - 5.0);
    check_outputs();
    idle(3, 1'b1);
    @(posedge CLK);
    cycle++;
    model_edge();
    #(LAUNCH);
    RST_N = 1'b1;
    #(SAMPLE - LAUNCH);
    check_outputs();
    idle(3, 1'b1);

    // seeded random answers: lengths, data, idle gaps and the clock TX_EN falls at
    for (int answer_index = 0; answer_index < 24; answer_index++) begin
      int bits_count;
      int gap;
      bits_count = 1 + ($unsigned($random(seed)) % 10);
      random_answer(bits_count, answer_index % 3 == 2);
      gap = 1 + ($unsigned($random(seed)) % 6);
      idle(gap, $random(seed) & 1);
      if (answer_index % 4 == 1) begin
        answer_bits($random(seed), 3, 1 + ($unsigned($random(seed)) % (4 * BIT_CLOCKS)));
        idle(1 + ($unsigned($random(seed)) % 3), 1'b1);
      end
    end

    checks++;
    if (etu_errors != 0) begin
      failures++;
      $display("FAIL: %0d ETU pulses not one bit time after the one before", etu_errors);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (checks == 0) $display("FAIL: no checks were made");
    $finish;
  end

endmodule
