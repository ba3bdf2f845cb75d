`timescale 1ns/1ps

module step_table (
  input  logic [7:0]  trim_count,
  input  logic [4:0]  ratio,
  output logic [11:0] slew_step,
  output logic [11:0] gentle_step,
  output logic [11:0] track_step,
  output logic [15:0] integral_step
);

  localparam int TRIM_MIN = 8;
  localparam int TRIM_MAX = 63;
  localparam int TRACK_INTEGRAL_SHIFT = 3;

  logic [5:0]  count;
  logic [16:0] reciprocal;
  logic [15:0] slew_scale;
  logic [15:0] gentle_scale;
  logic [15:0] track_scale;
  logic [11:0] track_raw;

  assign count = (trim_count < 8'(TRIM_MIN)) ? 6'(TRIM_MIN) : (trim_count > 8'(TRIM_MAX)) ? 6'(TRIM_MAX) : trim_count[5:0];

  // 2^16 / count, rounded
  always_comb begin
    reciprocal = '0;
    for (int c = TRIM_MIN; c <= TRIM_MAX; c++)
      if (count == 6'(c))
        reciprocal = 17'((65536 + c / 2) / c);
  end

  // word units a reference period at a trim count of 1: step time / 25 ns * 2^18 * N, where the
  // tracking step holds the bandwidth at 1 MHz for the modulator and DCO noise of each ratio
  always_comb begin
    case (ratio)
      5'd8:    {slew_scale, gentle_scale, track_scale} = {16'd21475, 16'd5369, 16'd132};
      5'd9:    {slew_scale, gentle_scale, track_scale} = {16'd24159, 16'd6040, 16'd140};
      5'd10:   {slew_scale, gentle_scale, track_scale} = {16'd26844, 16'd6711, 16'd149};
      5'd11:   {slew_scale, gentle_scale, track_scale} = {16'd29528, 16'd7382, 16'd157};
      5'd12:   {slew_scale, gentle_scale, track_scale} = {16'd32212, 16'd8053, 16'd167};
      5'd13:   {slew_scale, gentle_scale, track_scale} = {16'd34897, 16'd8724, 16'd206};
      5'd14:   {slew_scale, gentle_scale, track_scale} = {16'd37581, 16'd9395, 16'd215};
      5'd15:   {slew_scale, gentle_scale, track_scale} = {16'd40265, 16'd10066, 16'd223};
      default: {slew_scale, gentle_scale, track_scale} = {16'd42950, 16'd10737, 16'd232};
    endcase
  end

  function automatic logic [11:0] scaled(input logic [15:0] scale, input logic [16:0] inverse);
    logic [32:0] product;
    product = 33'(scale) * 33'(inverse) + 33'd32768;
    return (product[32:16] > 17'd4095) ? 12'd4095 : product[27:16];
  endfunction

  assign slew_step = scaled(slew_scale, reciprocal);
  assign gentle_step = scaled(gentle_scale, reciprocal);
  assign track_raw = scaled(track_scale, reciprocal);
  assign track_step = (track_raw == 12'd0) ? 12'd1 : track_raw;
  assign integral_step = 16'(track_step) << TRACK_INTEGRAL_SHIFT;

endmodule
