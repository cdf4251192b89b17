# follower_n layout: failures met while drawing

follower_n is drawn by the same function as follower_p (layout/follower.py), and met the same failure at
the capacitor's vias on the tracks (DRC M3.b, then M4.d), with the same fix: single vias with a Metal4
pad. See doc/notes/layout-follower_p.md.
