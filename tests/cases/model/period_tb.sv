`timescale 1ns/1fs
// the model's settled period at chosen parameters (tests/test_model.py)
module period_tb;
  logic en = 1'b0, rng = 1'b1;
  logic [4:0] trim = 5'd16;
  logic clk, clkb;
  real vtri, t1, t2;

  aldtri_model #(
`include "params.svh"
  ) dut (.en(en), .rng(rng), .trim(trim), .clk(clk), .clkb(clkb), .vtri(vtri));

  initial begin
    if (!$value$plusargs("rng=%d", rng)) $fatal(1, "period_tb: no +rng=");
    if (!$value$plusargs("code=%d", trim)) $fatal(1, "period_tb: no +code=");
    #100 en = 1'b1;
    repeat (8) @(posedge clk);
    t1 = $realtime;
    repeat (4) @(posedge clk);
    t2 = $realtime;
    $display("period_ns = %.9f", (t2 - t1) / 4.0);
    $display("expected_ns = %.9f", dut.period_ns(trim, rng));
    $finish;
  end
endmodule
