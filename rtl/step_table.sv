`timescale 1ns/1ps

module step_table (
  input  logic [7:0]  trim_count,
  input  logic [4:0]  ratio,
  output logic [11:0] slew_step,
  output logic [11:0] gentle_step,
  output logic [11:0] track_step
);

  localparam int TRIM_MIN = 8;
  localparam int TRIM_MAX = 63;
  localparam int SLEW_UNIT = 2684;

  logic [5:0]  count;
  logic [16:0] reciprocal;
  logic [21:0] ratio_over_count;
  logic [33:0] slew_product;
  logic [8:0]  track_fraction;
  logic [20:0] track_product;

  assign count = (trim_count < 8'(TRIM_MIN)) ? 6'(TRIM_MIN) : (trim_count > 8'(TRIM_MAX)) ? 6'(TRIM_MAX) : trim_count[5:0];

  // 2^16 / count, rounded
  always_comb begin
    reciprocal = '0;
    for (int c = TRIM_MIN; c <= TRIM_MAX; c++)
      if (count == 6'(c))
        reciprocal = 17'((65536 + c / 2) / c);
  end

  // slew of 256 ps: 256 ps / 25 ns * 2^18 word units a reference period for a trim count of N
  assign ratio_over_count = 22'(ratio) * 22'(reciprocal);
  assign slew_product = 34'(SLEW_UNIT) * 34'(ratio_over_count) + 34'd32768;
  assign slew_step = (slew_product[33:16] > 18'd4095) ? 12'd4095 : slew_product[27:16];
  assign gentle_step = slew_step >> 2;

  // crossover rule's tracking step as a share of the slew, 2^16 beta / 256 ps, where the
  // loop-gain trim starts and around which it is bounded
  always_comb begin
    case (ratio)
      5'd8:    track_fraction = 9'd404;
      5'd9:    track_fraction = 9'd380;
      5'd10:   track_fraction = 9'd363;
      5'd11:   track_fraction = 9'd349;
      5'd12:   track_fraction = 9'd339;
      5'd13:   track_fraction = 9'd387;
      5'd14:   track_fraction = 9'd374;
      5'd15:   track_fraction = 9'd363;
      default: track_fraction = 9'd354;
    endcase
  end

  assign track_product = 21'(slew_step) * 21'(track_fraction) + 21'd32768;
  assign track_step = (track_product[20:16] == 5'd0) ? 12'd1 : 12'(track_product[20:16]);

endmodule
