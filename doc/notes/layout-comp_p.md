# comp_p layout: first cut 4 ns slow

Runs as in layout-comp_n.md: `signoff sim build/scratch/h2.toml comp --corner tt`, comp_n and comp_p
extracted (Magic, parasitics "c"), the latch on its schematic.

**What failed.** td_p_ns 12.41 at tt on the extracted cell, against 8.24 ns on the schematic with its
20 fF wire estimates (row comp_p_delay: at most 13 ns).

**Cause.** As in comp_n: tracks in the order of first use, with o1, o2 and a side by side and running
the length of the cell to trunks east of the rows.

**Fix.** Quiet tracks (rails, IB) between the moving ones, each trunk at the middle of its net's pins, and
the NMOS load under the input pair with the second stage west of it, under its sources. o1 now carries
13.3 fF of wiring, a 11.2 fF, o2 16.5 fF, and td_p_ns is 7.34 at tt, 7.84 at slow_cold and 7.33 at
fast_hot.
