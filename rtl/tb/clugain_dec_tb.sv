// Self-checking testbench of clugain_dec against the gain table

module clugain_dec_tb;

  logic [2:0]  g_drive, f_drive;
  logic        pins_driven = 1'b0;
  wire  [2:0]  g = pins_driven ? g_drive : 3'bzzz;
  wire  [2:0]  f = pins_driven ? f_drive : 3'bzzz;
  logic [2:0]  sw1;
  logic [11:0] sw2;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  clugain_dec dut (.g(g), .f(f), .sw1(sw1), .sw2(sw2));

  // The table is worked out in dB here rather than looked up as in the decoder. Stage 1 follows
  // the coarse code alone up to 18 dB, stage 2 takes what is left of the total, and each step of
  // a stage (6 dB in stage 1, 1 dB in stage 2) asserts one more switch line from the bottom.
  function automatic logic [14:0] expected(input int coarse, input int fine);
    int coarse_db, fine_db, gain_db, stage1_db, stage2_db;
    coarse_db = 6 * (coarse > 5 ? 5 : coarse);
    fine_db   = fine > 5 ? 5 : fine;
    gain_db   = coarse_db + fine_db > 30 ? 30 : coarse_db + fine_db;
    stage1_db = coarse_db > 18 ? 18 : coarse_db;
    stage2_db = gain_db - stage1_db;
    return {3'((1 << (stage1_db / 6)) - 1), 12'((1 << stage2_db) - 1)};
  endfunction

  task automatic apply(input int coarse, input int fine);
    logic [14:0] want;
    g_drive     = 3'(coarse);
    f_drive     = 3'(fine);
    pins_driven = 1'b1;
    #5;
    checks++;
    want = expected(coarse, fine);
    if ({sw1, sw2} !== want) begin
      failures++;
      $display("G %0d F %0d: sw1 = %b, sw2 = %b, expected %b %b", coarse, fine, sw1, sw2,
               want[14:12], want[11:0]);
    end
  endtask

  task automatic count_unknown(input int coarse, input int fine);
    logic [14:0] outputs;
    outputs = {sw1, sw2};
    for (int bit_index = 0; bit_index < 15; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("power-up, G %0d F %0d: bit %0d of {sw1, sw2} is %b", coarse, fine, bit_index,
                 outputs[bit_index]);
      end
  endtask

  task automatic power_up_code(input int coarse, input int fine);
    apply(coarse, fine);
    count_unknown(coarse, fine);
  endtask

  initial begin
    // power-up with the pins floating, then codes 6 and 7 of both groups
    #5;
    power_up_code(6, 6);
    power_up_code(7, 7);
    for (int coarse = 0; coarse < 5; coarse++) begin
      power_up_code(coarse, 6);
      power_up_code(coarse, 7);
    end

    // every ordered pair of the 64 codes
    for (int from = 0; from < 64; from++)
      for (int to = 0; to < 64; to++) begin
        apply(from / 8, from % 8);
        apply(to / 8, to % 8);
      end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
