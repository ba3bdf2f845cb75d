`timescale 1ns/1ps

module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);

  logic first;

  // asserted at once, released two edges after rst_n rises
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      first <= 1'b1;
      rst_n_sync <= first;
    end
  end

endmodule
