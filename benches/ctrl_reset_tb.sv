`timescale 1ns/1ps
// each unknown output in a sample counts once
module ctrl_reset_tb;

  logic       pclk = 1'b0;
  logic       rst_n, sel, wr, clk_st;
  logic [1:0] addr;
  logic [7:0] wdata;
  wire  [7:0] rdata;
  wire        en, rng;
  wire  [4:0] trim;
  integer     unknown = 0, samples = 0, seed = 7;
  bit         watch = 1'b0;

  aldtri_ctrl dut (.pclk(pclk), .rst_n(rst_n), .sel(sel), .wr(wr), .addr(addr), .wdata(wdata),
                   .rdata(rdata), .clk_st(clk_st), .en(en), .range(rng), .trim(trim));

  always #10 pclk = ~pclk;

  // the oscillator's clock, asynchronous to pclk
  initial begin
    clk_st = 1'b0;
    forever #1000.7 clk_st = ~clk_st;
  end

  task automatic sample();
    samples++;
    if ($isunknown(en)) begin unknown++; $display("UNKNOWN at %0.0f ns: en %b", $realtime, en); end
    if ($isunknown(rng)) begin unknown++; $display("UNKNOWN at %0.0f ns: range %b", $realtime, rng); end
    if ($isunknown(trim)) begin unknown++; $display("UNKNOWN at %0.0f ns: trim %b", $realtime, trim); end
    if ($isunknown(rdata)) begin unknown++; $display("UNKNOWN at %0.0f ns: rdata %b", $realtime, rdata); end
  endtask

  // 1 ns after each pclk edge, from the first edge on
  always @(pclk) if (watch) #1 sample();

  // host accesses with random addresses and data
  task automatic access(input integer n);
    repeat (n) begin
      @(posedge pclk) #2;
      sel = $random(seed);
      wr = $random(seed);
      addr = $random(seed);
      wdata = $random(seed);
    end
  endtask

  initial begin
    // power-on: the reset asserted from the start, the host's port not yet driven
    rst_n = 1'b0;
    @(posedge pclk) watch = 1'b1;
    #97 rst_n = 1'b1;
    sel = 1'b0;
    wr = 1'b0;
    addr = 2'd0;
    wdata = 8'h00;
    access(300);
    // a reset in mid traffic, asserted and released away from pclk's edges
    #3 rst_n = 1'b0;
    access(3);
    #5 rst_n = 1'b1;
    access(300);
    @(posedge pclk) sel = 1'b0;
    repeat (4) @(posedge pclk);
    #2 sample();
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
