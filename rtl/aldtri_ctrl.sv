module aldtri_ctrl (
  input  wire        pclk,
  input  wire        rst_n,
  input  wire        sel,
  input  wire        wr,
  input  wire  [1:0] addr,
  input  wire  [7:0] wdata,
  output logic [7:0] rdata,
  input  wire        clk_st,
  output logic       en,
  output logic       range,
  output logic [4:0] trim
);

  // registers: ctrl [0] en, [1] range (1: 500 kHz); trim500, trim250 [4:0]; status [0] CLK, read only
  localparam logic [1:0] A_CTRL = 2'd0, A_TRIM500 = 2'd1, A_TRIM250 = 2'd2, A_STATUS = 2'd3;
  localparam logic [4:0] MID = 5'd16;

  // power-on reset: asserted at once, released on the second pclk edge
  logic [1:0] rst_q;
  logic       rst_sync_n;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) rst_q <= 2'b00;
    else rst_q <= {rst_q[0], 1'b1};

  assign rst_sync_n = rst_q[1];

  // clk_st is the oscillator's clock, asynchronous to pclk
  logic [1:0] clk_q;

  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n) clk_q <= 2'b00;
    else clk_q <= {clk_q[0], clk_st};

  // write port; reset: stopped, 500 kHz, mid-scale codes
  logic [4:0] trim500, trim250;

  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      en      <= 1'b0;
      range   <= 1'b1;
      trim500 <= MID;
      trim250 <= MID;
    end else if (sel && wr) begin
      case (addr)
        A_CTRL:    {range, en} <= wdata[1:0];
        A_TRIM500: trim500 <= wdata[4:0];
        A_TRIM250: trim250 <= wdata[4:0];
        default:   ;
      endcase
    end

  // read port: a read loads rdata at its edge, and rdata holds until the next read
  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n) rdata <= 8'h00;
    else if (sel && !wr) begin
      case (addr)
        A_CTRL:    rdata <= {6'b0, range, en};
        A_TRIM500: rdata <= {3'b0, trim500};
        A_TRIM250: rdata <= {3'b0, trim250};
        A_STATUS:  rdata <= {7'b0, clk_q[1]};
      endcase
    end

  // the code for the range, picked without a clock: it stands while the oscillator is stopped (F6)
  assign trim = range ? trim500 : trim250;

endmodule
