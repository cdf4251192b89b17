`timescale 1ns/1fs
// timed real-number model of aldtri: TRI ramps at I_up(V)/C and I_dn(V)/C, turns td_H and td_L after
// crossing VH and VL with a step at each turn, and CLK follows the phases. The parameters are figures of
// block runs at one corner and code: the defaults below are placeholders, not a corner's figures, and the
// model is run with the parameters that the model bench (benches/meas/run_model.py) writes for each corner.
module aldtri_model #(
  // thresholds, V, by the ladder's window: RANGE_Q = 1 (500 kHz) and 0 (250 kHz)
  parameter real VH500 = 2.4420,
  parameter real VL500 = 0.8581,
  parameter real VH250 = 2.4648,
  parameter real VL250 = 0.8352,
  // ramp currents at code CREF, A: I(V) = I0 + G (V - VMID) along a ramp, G by range; G is the
  // current the steering switch's source node takes from TRI as the switch goes from saturation into
  // triode (doc/notes/model-ramp-shape.md)
  parameter real VMID = 1.65,
  parameter real IUP0 = 10.23e-6,
  parameter real IDN0 = 10.26e-6,
  parameter real GUP500 = -152e-9,
  parameter real GDN500 = 47e-9,
  parameter real GUP250 = -99e-9,
  parameter real GDN250 = 7e-9,
  parameter integer CREF = 16,
  // R5(c) = R5(0) / RSTEP^c: the ramp currents scale as RSTEP^(c - CREF)
  parameter real RSTEP = 1.0142,
  // capacitance on TRI, F: C0 alone (500 kHz), C0 and the bank (250 kHz)
  parameter real C500 = 6.18e-12,
  parameter real C250 = 12.36e-12,
  // crossing to the turn (PHB through VDD/2), ns, at each range's slope
  parameter real TDH500 = 11.0,
  parameter real TDL500 = 11.0,
  parameter real TDH250 = 12.0,
  parameter real TDL250 = 12.0,
  // TRI's step at each turn, V, signed (up is positive)
  parameter real DVTOP500 = 0.0,
  parameter real DVBOT500 = 0.0,
  parameter real DVTOP250 = 0.0,
  parameter real DVBOT250 = 0.0,
  // ENQ rising to the first ramp: the ladder, OTA and biases settle, ns
  parameter real TSTART = 2000.0
) (
  input  wire       en,
  input  wire       rng,
  input  wire [4:0] trim,
  output logic      clk,
  output logic      clkb,
  output real       vtri
);

  // state: ENQ, RANGE_Q, the phase (1: charge), and the running segment
  // V(t) = VMID - p/q + (v0 - VMID + p/q) exp(q (t - t0)), p + q (V - VMID) the slope in V/ns
  logic enq, rq, charge;
  real t0, v0, p, q;
  event turned;

  function real scale(input integer code);
    scale = RSTEP ** (code - CREF);
  endfunction

  function real cap(input bit r);
    cap = r ? C500 : C250;
  endfunction

  // slope at VMID (V/ns) and its change with V (1/ns) of one phase
  function real slope(input bit up, input integer code, input bit r);
    slope = (up ? IUP0 : -IDN0) * scale(code) / cap(r) * 1e-9;
  endfunction

  function real bow(input bit up, input integer code, input bit r);
    bow = (up ? (r ? GUP500 : GUP250) : -(r ? GDN500 : GDN250)) * scale(code) / cap(r) * 1e-9;
  endfunction

  // (exp(q t) - 1) / q, kept exact as q goes to 0
  function real growth(input real qs, input real t);
    if ($abs(qs * t) < 1e-9) growth = t * (1.0 + 0.5 * qs * t);
    else growth = ($exp(qs * t) - 1.0) / qs;
  endfunction

  function real level(input real ps, input real qs, input real vs, input real t);
    level = vs + (ps + qs * (vs - VMID)) * growth(qs, t);
  endfunction

  // time from vs to vx, ns; a threshold behind the ramp is reached at once
  function real reach(input real ps, input real qs, input real vs, input real vx);
    real s0, ratio;
    s0 = ps + qs * (vs - VMID);
    if ((vx - vs) * s0 <= 0.0) reach = 0.0;
    else if ($abs(qs * (vx - vs) / s0) < 1e-9) reach = (vx - vs) / s0;
    else begin
      ratio = 1.0 + qs * (vx - vs) / s0;
      reach = ratio > 0.0 ? $ln(ratio) / qs : 1e12;
    end
  endfunction

  // TRI at time t (ns) of the running segment
  function real tri_at(input real t);
    tri_at = enq ? level(p, q, v0, t - t0) : 0.0;
  endfunction

  // the settled period at a code and range, ns: both ramps with their overrun, two delays
  function real period_ns(input integer code, input bit r);
    real pu, qu, pd, qd, vh, vl, th, tl, vtop, vbot, tup, tdn;
    pu = slope(1'b1, code, r);
    qu = bow(1'b1, code, r);
    pd = slope(1'b0, code, r);
    qd = bow(1'b0, code, r);
    vh = r ? VH500 : VH250;
    vl = r ? VL500 : VL250;
    th = r ? TDH500 : TDH250;
    tl = r ? TDL500 : TDL250;
    // the bottom level is a fixed point: iterate the cycle a few times
    vbot = vl;
    for (int k = 0; k < 8; k++) begin
      tup = reach(pu, qu, vbot, vh) + th;
      vtop = level(pu, qu, vbot, tup) + (r ? DVTOP500 : DVTOP250);
      tdn = reach(pd, qd, vtop, vl) + tl;
      vbot = level(pd, qd, vtop, tdn) + (r ? DVBOT500 : DVBOT250);
    end
    period_ns = tup + tdn;
  endfunction

  // ENQ: set by EN rising, cleared at the start of a charge phase while EN is low
  initial begin
    enq = 1'b0;
    rq = 1'b1;
    charge = 1'b1;
    clk = 1'b0;
    clkb = 1'b1;
    vtri = 0.0;
  end

  always @(posedge en) enq <= 1'b1;

  // one cycle of the oscillator: charge to VH, turn; discharge to VL, turn
  real vx, td, tx, el;
  logic done, crossed;
  always begin
    wait (enq);
    #(TSTART);
    rq = rng;
    charge = 1'b1;
    crossed = 1'b0;
    t0 = $realtime;
    v0 = 0.0;
    while (enq) begin
      p = slope(charge, trim, rq);
      q = bow(charge, trim, rq);
      vx = charge ? (rq ? VH500 : VH250) : (rq ? VL500 : VL250);
      td = charge ? (rq ? TDH500 : TDH250) : (rq ? TDL500 : TDL250);
      if (!crossed) tx = reach(p, q, v0, vx) + td;
      done = 1'b0;
      fork : ramp
        begin #(tx); done = 1'b1; disable ramp; end
        @(trim) disable ramp;
      join
      el = $realtime - t0;
      v0 = level(p, q, v0, el);
      t0 = $realtime;
      // a trim change re-slopes the ramp; past the crossing, the turn keeps its time
      if (!done) begin
        if (crossed || tx - el <= td) begin
          crossed = 1'b1;
          tx = tx - el;
        end
        continue;
      end
      // the turn
      crossed = 1'b0;
      v0 = v0 + (charge ? (rq ? DVTOP500 : DVTOP250) : (rq ? DVBOT500 : DVBOT250));
      charge = !charge;
      clk = !charge;
      clkb = charge;
      -> turned;
      if (charge) begin
        rq = rng;
        if (!en) enq = 1'b0;
      end
    end
    clk = 1'b0;
    clkb = 1'b1;
  end

  // TRI for waveforms, every 50 ns (the PWM stage reads tri_at)
  always #50 vtri = tri_at($realtime);

endmodule
