// Gain decoder of clugain. The three static gain pins select 0 to 30 dB in 6 dB steps, and stage 1
// takes the first 18 dB because its gain divides the noise of stage 2. The switch lines are
// thermometer codes, asserted high, and codes 6 and 7 give the 30 dB of code 5.
module clugain_dec (
    input  logic [2:0] g,
    output logic [2:0] sw1,
    output logic [1:0] sw2
);

  // Codes 6 and 7 have their own arm and the default covers unknown pins. A code left without an
  // assignment would hold the previous outputs, a latch that a testbench applying the codes in
  // ascending order never sees.
  always_comb begin
    case (g)
      3'd0:             {sw1, sw2} = 5'b000_00;
      3'd1:             {sw1, sw2} = 5'b001_00;
      3'd2:             {sw1, sw2} = 5'b011_00;
      3'd3:             {sw1, sw2} = 5'b111_00;
      3'd4:             {sw1, sw2} = 5'b111_01;
      3'd5, 3'd6, 3'd7: {sw1, sw2} = 5'b111_11;
      default:          {sw1, sw2} = 5'bxxx_xx;
    endcase
  end

endmodule
