`timescale 1ns/1fs
// model: the settled frequency in each range, then a naturally sampled PWM stage on the triangle
module model_tb;
  logic en = 1'b0, rng = 1'b1;
  logic [4:0] trim;
  logic clk, clkb;
  real vtri;

  aldtri_model #(
`include "params.svh"
  ) dut (.en(en), .rng(rng), .trim(trim), .clk(clk), .clkb(clkb), .vtri(vtri));

  // settled frequency: four periods, rising CLK to rising CLK, after `skip` periods
  real rises[0:4];
  task automatic frequency(input integer skip, output real f_khz);
    repeat (skip) @(posedge clk);
    for (int k = 0; k < 5; k++) begin
      @(posedge clk);
      rises[k] = $realtime;
    end
    f_khz = 4.0e6 / (rises[4] - rises[0]);
  endtask

  // natural sampling: the output is 1 while the tone stands above TRI; each edge is solved on the
  // running segment, found by sampling every STEP ns
  localparam real STEP = 100.0;
  localparam real PI = 3.14159265358979323846;
  real fm_hz, vc, amp, tstart;

  function real gap(input real t);
    gap = vc + amp * $sin(2.0 * PI * fm_hz * (t - tstart) * 1e-9) - dut.tri_at(t);
  endfunction

  task automatic record(input string path, input real tlen_ns);
    integer fd;
    real t, g, g0, a, b, ga, m, gm;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", path);
    tstart = $realtime;
    g0 = gap(tstart);
    $fdisplay(fd, "start %.6f %0d", tstart, g0 > 0.0);
    while ($realtime < tstart + tlen_ns) begin
      #(STEP);
      t = $realtime;
      g = gap(t);
      if ((g > 0.0) != (g0 > 0.0)) begin
        a = t - STEP;
        b = t;
        if (dut.t0 > a) $fatal(1, "model_tb: a PWM edge within %f ns of a turn at %f ns", STEP, t);
        ga = gap(a);
        // bisection to a femtosecond
        while (b - a > 1e-6) begin
          m = 0.5 * (a + b);
          gm = gap(m);
          if ((gm > 0.0) == (ga > 0.0)) begin a = m; ga = gm; end
          else b = m;
        end
        if (0.5 * (a + b) <= tstart + tlen_ns)
          $fdisplay(fd, "%s %.9f", g > 0.0 ? "rise" : "fall", 0.5 * (a + b));
      end
      g0 = g;
    end
    $fdisplay(fd, "end %.6f", tstart + tlen_ns);
    $fclose(fd);
  endtask

  real f500, f250;
  initial begin
    if (!$value$plusargs("code=%d", trim)) $fatal(1, "model_tb: no +code=");
    if (!$value$plusargs("tone_hz=%f", fm_hz)) fm_hz = 1000.0;
    #100 en = 1'b1;
    frequency(6, f500);
    $display("f500_khz = %.9f", f500);
    vc = 0.5 * (dut.VH500 + dut.VL500);
    amp = 0.25 * (dut.VH500 - dut.VL500);
    record("edges500.txt", 20.0e6);
    rng = 1'b0;
    frequency(6, f250);
    $display("f250_khz = %.9f", f250);
    vc = 0.5 * (dut.VH250 + dut.VL250);
    amp = 0.25 * (dut.VH250 - dut.VL250);
    record("edges250.txt", 20.0e6);
    $finish;
  end
endmodule
