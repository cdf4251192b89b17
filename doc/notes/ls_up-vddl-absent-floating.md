# ls_up: 1.2 mA from VDD after a fast VDD ramp with VDDL absent, once its wire loads go

**What failed.** A trial of the whole circuit with every drawn leaf extracted (issue 12, not landed):
supply bench at tt, VDD ramped from 0 over 0.1 us and over 1 us with VDDL absent: 1,150 to 1,215 uA
from VDD until VDDL rose at 2 us (supply_off_supply, at most 1 uA; 0.39 uA worst with the leaves'
schematics). With ls_up on its schematic less its three 20 fF wire loads and the rest extracted: 867 uA.
With ls_down or the latch on its schematic instead: unchanged.

**Cause.** With VDDL absent and IN low, MIN, MIP and MN1 are off and MN2's gate inb floats, so nothing
holds x: y rose to VDD through MP2, MP1 (gate y) is off, and x stays where the ramp's coupling left it.
ls_up alone at tt (VDD from 0 over 0.1 us, VDDL at 0, IN low through 1 kOhm, OUT into an hv inverter),
1.9 us: x 1.65 V, y 3.3 V, inb 0.18 V, OUT 0.35 V and 191 uA from VDD extracted; x 1.81 V, OUT 0.19 V and
142 uA on the schematic less its wire loads. The output inverter (MOP 4/0.4, MON 2/0.45) conducts with x
at mid-rail, in each of the six ls_up. The schematic's estimated 20 fF on inb, x and y to VSS held x low
through a fast ramp and hid it.

**Fix.** Not made in this step: the whole-circuit benches keep the leaves' schematics with their wire
loads, and the leaves land drawn and judged alone (signoff/leaves.toml). ls_up needs a defined state with
VDDL absent (issue 15's VDDL-present level, which holds RANGE and TRIM in the VDD domain, or a pull on x
or y within ls_up), shown by the supply bench with ls_up extracted before the whole circuit takes the
drawn leaves.
