`timescale 1ns/1fs

module tb_settling_cosim;

  localparam real REF_PERIOD = 25.0;

  logic ref_clock = 1'b0;
  logic rst_n = 1'b1;
  logic up = 1'b1;
  logic [3:0] outputs;
  logic div, lock, out_en, filter_bypass;

  assign {div, lock, out_en, filter_bypass} = outputs;

  // the stored state of a linear tuning table at 0.23 % a code, 640 MHz at fine 30.3
  settling_cosim #(
    .RATIO        (16),
    .PRESET_BAND  (0),
    .PRESET_RANGE (2),
    .PRESET_WORD  (7757),
    .PRESET_TRIM  (38)
  ) wrapper (
    .inputs  ({ref_clock, up, rst_n}),
    .outputs (outputs)
  );

  always #(REF_PERIOD / 2.0) ref_clock = !ref_clock;

  // detector: div before the rising edge of ref means the DCO leads, retimed on the falling edge
  real div_time = -1.0e9;
  real ref_time = 0.0;
  always @(posedge div) div_time = $realtime;
  always @(posedge ref_clock) ref_time = $realtime;
  always @(negedge ref_clock) up <= !((div_time > ref_time - REF_PERIOD / 2.0) && (div_time <= ref_time));

  always @(posedge wrapper.div_rstb) $display("release_ns = %0.1f", $realtime);
  always @(posedge lock) $display("lock_ns = %0.1f", $realtime);

  initial begin
    #0.5 rst_n = 1'b0;
    #1.6 rst_n = 1'b1;
    #5000;
    $display("end lock %0b out_en %0b", lock, out_en);
    $finish;
  end

endmodule
