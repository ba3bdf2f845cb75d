`timescale 1ns/1ps

module count_crossing #(
  parameter int WIDTH = 9
) (
  input  logic             efm_clk,
  input  logic             efm_rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  // gray count on efm_clk
  assign binary_next = binary + 1'b1;

  always_ff @(posedge efm_clk or negedge efm_rst_n) begin
    if (!efm_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // two-flop synchroniser, one bit changes at a time
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign count[i] = ^(gray_sync >> i);
  end

endmodule
