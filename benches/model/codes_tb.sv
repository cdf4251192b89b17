`timescale 1ns/1fs
// model: the settled period at every code in both ranges, from the model's own equations
module codes_tb;
  logic en = 1'b0, rng = 1'b1;
  logic [4:0] trim = 5'd16;
  logic clk, clkb;
  real vtri;

  aldtri_model #(
`include "params.svh"
  ) dut (.en(en), .rng(rng), .trim(trim), .clk(clk), .clkb(clkb), .vtri(vtri));

  initial begin
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 32; c++)
        $display("code %0d range %0d period_ns %.6f", c, r, dut.period_ns(c, r[0]));
    $finish;
  end
endmodule
