// Gain decoder of clugain. The coarse pins g add 6 dB a code and the fine pins f 1 dB a code, both
// saturating at code 5, and the sum is held to 30 dB. Stage 1 takes whole 6 dB steps up to 18 dB
// because its gain divides the noise of stage 2, and stage 2 takes the rest, 0 to 12 dB in 1 dB
// steps. The switch lines are thermometer codes, asserted high, looked up per setting in dB.
module clugain_dec (
    input  logic [2:0]  g,
    input  logic [2:0]  f,
    output logic [2:0]  sw1,
    output logic [11:0] sw2
);

  logic [4:0] coarse_db;
  logic [2:0] fine_db;
  logic [5:0] sum_db;
  logic [4:0] gain_db;

  // Codes 6 and 7 of each pin group have their own arm and the defaults cover unknown pins. A code
  // left without an assignment would hold the previous outputs, a latch that a testbench applying
  // the codes in ascending order never sees.
  always_comb begin
    case (g)
      3'd0:       coarse_db = 5'd0;
      3'd1:       coarse_db = 5'd6;
      3'd2:       coarse_db = 5'd12;
      3'd3:       coarse_db = 5'd18;
      3'd4:       coarse_db = 5'd24;
      3'd5:       coarse_db = 5'd30;
      3'd6, 3'd7: coarse_db = 5'd30;
      default:    coarse_db = 5'bx;
    endcase

    case (f)
      3'd0:       fine_db = 3'd0;
      3'd1:       fine_db = 3'd1;
      3'd2:       fine_db = 3'd2;
      3'd3:       fine_db = 3'd3;
      3'd4:       fine_db = 3'd4;
      3'd5:       fine_db = 3'd5;
      3'd6, 3'd7: fine_db = 3'd5;
      default:    fine_db = 3'bx;
    endcase
  end

  // 30 dB at most
  assign sum_db  = coarse_db + fine_db;
  assign gain_db = sum_db > 6'd30 ? 5'd30 : sum_db[4:0];

  // switch lines per setting
  always_comb begin
    case (gain_db)
      5'd0:    {sw1, sw2} = {3'b000, 12'b0000_0000_0000};
      5'd1:    {sw1, sw2} = {3'b000, 12'b0000_0000_0001};
      5'd2:    {sw1, sw2} = {3'b000, 12'b0000_0000_0011};
      5'd3:    {sw1, sw2} = {3'b000, 12'b0000_0000_0111};
      5'd4:    {sw1, sw2} = {3'b000, 12'b0000_0000_1111};
      5'd5:    {sw1, sw2} = {3'b000, 12'b0000_0001_1111};
      5'd6:    {sw1, sw2} = {3'b001, 12'b0000_0000_0000};
      5'd7:    {sw1, sw2} = {3'b001, 12'b0000_0000_0001};
      5'd8:    {sw1, sw2} = {3'b001, 12'b0000_0000_0011};
      5'd9:    {sw1, sw2} = {3'b001, 12'b0000_0000_0111};
      5'd10:   {sw1, sw2} = {3'b001, 12'b0000_0000_1111};
      5'd11:   {sw1, sw2} = {3'b001, 12'b0000_0001_1111};
      5'd12:   {sw1, sw2} = {3'b011, 12'b0000_0000_0000};
      5'd13:   {sw1, sw2} = {3'b011, 12'b0000_0000_0001};
      5'd14:   {sw1, sw2} = {3'b011, 12'b0000_0000_0011};
      5'd15:   {sw1, sw2} = {3'b011, 12'b0000_0000_0111};
      5'd16:   {sw1, sw2} = {3'b011, 12'b0000_0000_1111};
      5'd17:   {sw1, sw2} = {3'b011, 12'b0000_0001_1111};
      5'd18:   {sw1, sw2} = {3'b111, 12'b0000_0000_0000};
      5'd19:   {sw1, sw2} = {3'b111, 12'b0000_0000_0001};
      5'd20:   {sw1, sw2} = {3'b111, 12'b0000_0000_0011};
      5'd21:   {sw1, sw2} = {3'b111, 12'b0000_0000_0111};
      5'd22:   {sw1, sw2} = {3'b111, 12'b0000_0000_1111};
      5'd23:   {sw1, sw2} = {3'b111, 12'b0000_0001_1111};
      5'd24:   {sw1, sw2} = {3'b111, 12'b0000_0011_1111};
      5'd25:   {sw1, sw2} = {3'b111, 12'b0000_0111_1111};
      5'd26:   {sw1, sw2} = {3'b111, 12'b0000_1111_1111};
      5'd27:   {sw1, sw2} = {3'b111, 12'b0001_1111_1111};
      5'd28:   {sw1, sw2} = {3'b111, 12'b0011_1111_1111};
      5'd29:   {sw1, sw2} = {3'b111, 12'b0111_1111_1111};
      5'd30:   {sw1, sw2} = {3'b111, 12'b1111_1111_1111};
      default: {sw1, sw2} = 15'bx;
    endcase
  end

endmodule
