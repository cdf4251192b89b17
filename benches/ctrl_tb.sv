`timescale 1ns/1fs
// each failed check prints one FAIL line and counts once
module ctrl_tb;

  localparam logic [1:0] A_CTRL = 2'd0, A_TRIM500 = 2'd1, A_TRIM250 = 2'd2, A_STATUS = 2'd3;
  // a wrong code is 1.42% off per step and a wrong range 2x: the settled period must agree to 0.2%
  localparam real PERIOD_TOL = 2e-3;
  localparam real START_NS = 10000.0;

  logic       pclk = 1'b0;
  logic       rst_n, sel, wr;
  logic [1:0] addr;
  logic [7:0] wdata;
  wire  [7:0] rdata;
  wire        en, rng, clk, clkb;
  wire  [4:0] trim;
  real        vtri;
  integer     failures = 0;

  aldtri_ctrl dut (.pclk(pclk), .rst_n(rst_n), .sel(sel), .wr(wr), .addr(addr), .wdata(wdata),
                   .rdata(rdata), .clk_st(clk), .en(en), .range(rng), .trim(trim));
  aldtri_model osc (.en(en), .rng(rng), .trim(trim), .clk(clk), .clkb(clkb), .vtri(vtri));

  // 50 MHz host clock
  always #10 pclk = ~pclk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // host port: inputs change 2 ns after pclk rises
  task automatic write(input logic [1:0] a, input logic [7:0] d);
    @(posedge pclk) #2;
    sel = 1'b1; wr = 1'b1; addr = a; wdata = d;
    @(posedge pclk) #2;
    sel = 1'b0; wr = 1'b0;
  endtask

  task automatic read(input logic [1:0] a, output logic [7:0] d);
    @(posedge pclk) #2;
    sel = 1'b1; wr = 1'b0; addr = a;
    @(posedge pclk) #2;
    sel = 1'b0;
    d = rdata;
  endtask

  task automatic expect_reg(input logic [1:0] a, input logic [7:0] want, input string what);
    logic [7:0] d;
    read(a, d);
    check(d === want, $sformatf("%s: read %h from register %0d, want %h", what, d, a, want));
  endtask

  // the next rising clk within limit_ns; got 0 when none comes
  task automatic next_rise(input real limit_ns, output bit got);
    got = 1'b0;
    fork
      begin @(posedge clk); got = 1'b1; end
      #(limit_ns);
    join_any
    disable fork;
  endtask

  // the outputs that the analog block takes, as static levels
  task automatic expect_pins(input bit e, input bit r, input integer code, input string what);
    check(en === e && rng === r && trim === code[4:0],
          $sformatf("%s: pins en %b range %b trim %0d, want %b %b %0d", what, en, rng, trim, e, r, code));
  endtask

  // settled period against the model's own for the code and range written
  task automatic expect_period(input integer code, input bit r, input string what);
    real want, t1;
    bit got;
    want = osc.period_ns(code, r);
    // three periods to settle: the range is taken at a charge start, a trim acts on the running ramp
    repeat (4) begin
      next_rise(3.0 * want, got);
      if (!got) begin
        check(1'b0, $sformatf("%s: no clock within %.0f ns", what, 3.0 * want));
        return;
      end
    end
    t1 = $realtime;
    next_rise(3.0 * want, got);
    if (got) $display("%s: period %.2f ns, model %.2f ns", what, $realtime - t1, want);
    check(got && $abs(($realtime - t1) - want) <= PERIOD_TOL * want,
          $sformatf("%s: period %.2f ns, the model's for code %0d range %b is %.2f ns",
                    what, got ? $realtime - t1 : -1.0, code, r, want));
  endtask

  // EN written high: the first rising clk within START_NS
  task automatic expect_start(input string what);
    real t0;
    bit got;
    t0 = $realtime;
    next_rise(START_NS, got);
    check(got, $sformatf("%s: no rising clk within %.0f ns of enable", what, START_NS));
  endtask

  // EN written low: clk low within one period and a margin, then no edge for 20 us, TRI at 0
  task automatic expect_stop(input integer code, input bit r, input string what);
    real want;
    bit got;
    want = osc.period_ns(code, r);
    #(1.2 * want);
    check(clk === 1'b0 && clkb === 1'b1, $sformatf("%s: clk %b clkb %b %.0f ns after disable", what, clk, clkb, 1.2 * want));
    next_rise(20000.0, got);
    check(!got, $sformatf("%s: clk rose after the stop", what));
    check(vtri == 0.0, $sformatf("%s: TRI %.3f V after the stop", what, vtri));
  endtask

  // status: CLK read back through two flops, running or stopped
  task automatic expect_status(input bit running, input string what);
    logic [7:0] d;
    integer ones, zeros;
    ones = 0;
    zeros = 0;
    // 64 reads, 40 ns each, span more than one 500 kHz period
    repeat (64) begin
      read(A_STATUS, d);
      if (d === 8'h01) ones++;
      else if (d === 8'h00) zeros++;
    end
    if (running)
      check(ones > 0 && zeros > 0 && ones + zeros == 64,
            $sformatf("%s: status read %0d ones and %0d zeros of 64 while running", what, ones, zeros));
    else
      check(zeros == 64, $sformatf("%s: status read %0d zeros of 64 while stopped", what, zeros));
  endtask

  initial begin
    sel = 1'b0;
    wr = 1'b0;
    addr = 2'd0;
    wdata = 8'h00;
    // power-on reset, released away from a pclk edge
    rst_n = 1'b0;
    #205 rst_n = 1'b1;
    #100;

    // reset values: stopped, 500 kHz, mid-scale codes
    expect_pins(1'b0, 1'b1, 16, "after reset");
    expect_reg(A_CTRL, 8'h02, "after reset");
    expect_reg(A_TRIM500, 8'd16, "after reset");
    expect_reg(A_TRIM250, 8'd16, "after reset");
    expect_status(1'b0, "after reset");
    expect_stop(16, 1'b1, "after reset");

    // codes written while stopped stand at once (F6)
    write(A_TRIM500, 8'd0);
    write(A_TRIM250, 8'd31);
    expect_reg(A_TRIM500, 8'd0, "trim500 written");
    expect_reg(A_TRIM250, 8'd31, "trim250 written");
    expect_pins(1'b0, 1'b1, 0, "500 kHz code 0, stopped");
    write(A_CTRL, 8'h03);
    expect_pins(1'b1, 1'b1, 0, "enabled at 500 kHz");
    expect_start("500 kHz code 0");
    expect_period(0, 1'b1, "500 kHz code 0");
    expect_status(1'b1, "500 kHz code 0");

    // range changed while running: the other code at once
    write(A_CTRL, 8'h01);
    expect_pins(1'b1, 1'b0, 31, "250 kHz, running");
    expect_period(31, 1'b0, "250 kHz code 31");

    // codes changed while running
    write(A_TRIM250, 8'd0);
    expect_pins(1'b1, 1'b0, 0, "250 kHz code 0, running");
    expect_period(0, 1'b0, "250 kHz code 0");
    write(A_TRIM500, 8'd31);
    expect_pins(1'b1, 1'b0, 0, "trim500 written at 250 kHz");
    write(A_CTRL, 8'h03);
    expect_pins(1'b1, 1'b1, 31, "500 kHz code 31, running");
    expect_period(31, 1'b1, "500 kHz code 31");

    // disabled, then a range and a code written while stopped, then re-enabled
    write(A_CTRL, 8'h02);
    expect_reg(A_CTRL, 8'h02, "disabled");
    expect_stop(31, 1'b1, "disabled at 500 kHz code 31");
    expect_status(1'b0, "disabled");
    write(A_CTRL, 8'h00);
    write(A_TRIM250, 8'd31);
    expect_pins(1'b0, 1'b0, 31, "250 kHz code 31, stopped");
    write(A_CTRL, 8'h01);
    expect_start("re-enabled at 250 kHz code 31");
    expect_period(31, 1'b0, "re-enabled at 250 kHz code 31");
    expect_status(1'b1, "re-enabled at 250 kHz");

    // stopped at 250 kHz, re-enabled at 500 kHz code 0
    write(A_CTRL, 8'h00);
    expect_stop(31, 1'b0, "disabled at 250 kHz code 31");
    write(A_TRIM500, 8'd0);
    write(A_CTRL, 8'h03);
    expect_pins(1'b1, 1'b1, 0, "re-enabled at 500 kHz code 0");
    expect_start("re-enabled at 500 kHz code 0");
    expect_period(0, 1'b1, "re-enabled at 500 kHz code 0");
    expect_reg(A_CTRL, 8'h03, "re-enabled");
    expect_reg(A_TRIM500, 8'd0, "re-enabled");
    expect_reg(A_TRIM250, 8'd31, "re-enabled");

    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs fails
  initial begin
    #2ms;
    check(1'b0, "watchdog: the sequence did not end within 2 ms");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
