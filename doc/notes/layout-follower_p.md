# follower_p layout: failures met while drawing

Both followers are one drawing (layout/follower.py); DRC and LVS by `signoff run CONFIG -j 1 --only drc,lvs`
on a scratch configuration of the two cells.

## Two vias of nd 0.2 um apart

**What failed.** DRC V2.b (Via2 space 0.22 um) at one point between the rows.

**Cause.** The channel between the rows takes stubs from both rows. M3's gate contact (NMOS row, nd) and
M1's drain bar (PMOS row, nd) lay 0.2 um apart in x, and each stub put its own Metal2-Metal3 via on nd's
track. The channel's own check only looks for stubs of different nets.

**Fix.** `merge_close` in layout/follower.py: of two stubs of one net less than 0.6 um apart, the second
reaches the track and joins the first one's via on Metal2. Shifting the PMOS row by 1 um only moved the
clash to another pair.

## The capacitor's vias on the tracks

**What failed.** With XCC moved over the short row and the bias devices (1600 um2 to 1166 um2), DRC M3.b
(Metal3 space) at the vias of OUT's and VSS's tracks, then M4.d (Metal4 area) once the vias were made single.

**Cause.** A 2 x 2 via stack's Metal3 pad is 0.61 um tall, more than a track (0.3 um) can carry at a 0.6 um
pitch once the neighbouring tracks run past it; a single via leaves a Metal4 island of 0.13 um2 under the
0.144 um2 minimum.

**Fix.** Single vias, each with a 0.6 x 0.4 um Metal4 pad.
