// Self-checking testbench of clugain_dec against the gain table

module clugain_dec_tb;

  logic [2:0] g_drive;
  logic       g_enable = 1'b0;
  wire  [2:0] g = g_enable ? g_drive : 3'bzzz;
  logic [2:0] sw1;
  logic [1:0] sw2;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  clugain_dec dut (.g(g), .sw1(sw1), .sw2(sw2));

  // The table in dB, so that it is not written the way the decoder is. Stage 1 takes the first
  // 18 dB and each 6 dB of a stage asserts one more switch line from the bottom.
  function automatic logic [4:0] expected(input int code);
    int gain_db, stage1_db, stage2_db;
    gain_db   = (code > 5 ? 5 : code) * 6;
    stage1_db = gain_db > 18 ? 18 : gain_db;
    stage2_db = gain_db - stage1_db;
    return {3'((1 << (stage1_db / 6)) - 1), 2'((1 << (stage2_db / 6)) - 1)};
  endfunction

  task automatic apply(input int code);
    g_drive  = 3'(code);
    g_enable = 1'b1;
    #5;
    checks++;
    if ({sw1, sw2} !== expected(code)) begin
      failures++;
      $display("code %0d: sw1 = %b, sw2 = %b, expected %b", code, sw1, sw2, expected(code));
    end
  endtask

  task automatic count_unknown(input int code);
    logic [4:0] outputs;
    outputs = {sw1, sw2};
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("power-up, code %0d: bit %0d of {sw1, sw2} is %b", code, bit_index, outputs[bit_index]);
      end
  endtask

  initial begin
    // power-up with the gain pins floating, then code 6 and code 7
    #5;
    apply(6);
    count_unknown(6);
    apply(7);
    count_unknown(7);

    // every ordered pair of codes
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++) begin
        apply(from);
        apply(to);
      end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
