# jitter: the .noise deck's first runs gave no figure or the wrong operating point

**What failed.** Four things, in the first scratch runs of benches/jitter.sp at tt (the deck run by hand
on signoff's run.sp and cells of the tt corner):

- Every `noise` stopped with "Noise simulation is not (yet) supported with 'option KLU'": the
  configuration's [spice] options set klu for all decks. `option sparse` in the control block fixed the
  first range; after `reset` (for the 250 kHz range) the header's klu came back and the next `noise`
  stopped again.
- `.nodeset` on the latch's q and qb did not choose the phase: the operating point (reached by gmin
  stepping) put the latch in the discharge phase with either nodeset, so the 'charge' run read -10.26 uA
  into TRI. A 10 kOhm hold on q alone could not flip it (q at 1.69 V, 169 uA). The range flop also kept
  RANGE_Q high at rng = 0: the 250 kHz range read C at TRI as 6.24 pF, the 500 kHz value.
- The comparators' decision-time transients read -95 ns: top_drive.inc ramps VDD from 0 over 10 ns at
  the start of each run, so a transient from the operating point began with VDD at 0 and the whole
  circuit started again.
- `wrdata` after `noise` found no inoise_spectrum: the current plot is the integrated one, and the
  spectrum's plot name (noise1, noise3, ...) grows with each run.

**Fix.** `option sparse` after every `reset`, and the log's "Using SPARSE" lines checked; q, qb and the
range flop's q1 and ss each held through a noiseless resistor (noisy=0) to the rail of the phase asked,
which carries no current once the latch is there: the deck echoes the hold current after each ramp's
operating point and post_jitter.py fails above 0.1 uA (tt: 3e-11 A). With 1 kOhm that check failed at
fast_hot (236 uA: the fast latch stayed in the discharge phase at the first operating point), so the
holds are 100 Ohm. At a trip point the comparator's
output half sets the latch against the hold (127 uA at comp_p's), which only loads the comparator as the
latch does; those points are not checked. VDD and EN take `alter ... pwl` at their levels from t = 0.
`setplot previous` after each `noise` reaches the spectra.

**Checked.** With klu the deck stops at the first `noise` (no figure, a failed run); with sparse the
spectra are finite and positive at every point (post_jitter.py fails on a zero, negative or nan density).
Each generator's integrated share, from a scratch copy of the deck at tt with a noise summary
(pts_per_summary 1, sqrnoise) and the integrated plots written out: none of the six runs has a
negative generator (the kit's negative thermal noise of a fully-on switch does not appear at these
operating points; the bank's fully-on switches give 97% of the 250 kHz ramps' noise over the sweep, all
positive), and the rppd bodies make noise: the ladder's top resistor is 19% of comp_n's output noise and
the rppd bodies 27% in all. ngspice 45 names each OSDI device's own total with the next device's value;
the generators (flicker, idid, body, ...) sum to the run's total.
