# benches: four ngspice control-language traps met while writing the decks

These are bench failures, not circuit ones; each made a run give no figure, never a wrong one.

1. `let code = code*(code > 0)` in a .control block: ngspice reads `>` as output redirection, wrote a file
   named `0)*(code` and left the code unclamped (spike and startup decks, first tt run). Fix: clamp with
   `if code > 31 ... end` blocks, as osc.sp does.
2. After `reset` and a new `tran`, vectors made with `let` in the previous plot are out of scope
   (`vmid`, the code): the measures of the second run failed (osc, first tt run). Fix: compute `vmid` after
   every `tran`, and carry values across runs in shell variables (`set c500 = "$&code"`).
3. `reset` restores the netlist's `.temp`: an `option temp` given before it is lost. Seen in a scratch deck
   of a rppd and a PSP device: after `reset` the analysis ran at the netlist's 105 C. Fix (drift.sp):
   `alterparam`, then `reset`, then `option temp`; the same scratch deck then ran at -40 C and the rppd and
   MOS currents moved as their temperature laws say. The grid point's supply is read from the source
   (`@vdd[dc]`), since a transient started only to read it stopped with 'timestep too small'.
4. In a control block that a deck takes in by `.include`, ngspice reads ` $` as the start of a netlist
   comment: `let toff = $ttop + ...` lost its right-hand side ('RHS "" invalid'), `tran 2n $tend` its stop
   time, and `foreach dt $offsets` its list, so that its body ran no time and said nothing (a scratch deck
   for the stop decks). In the deck's own control block the same lines ran. Fix: the included
   benches/stop_find.ctl reads only `$&vector` and `"$&..."`; each stop deck keeps its own `foreach` over a
   literal list, in its own control block.
