# ls_up: 1.2 mA from VDD after a fast VDD ramp with VDDL absent, once its wire loads go

**What failed.** A trial of the whole circuit with every drawn leaf extracted (issue 12, not landed):
supply bench at tt, VDD ramped from 0 over 0.1 us and over 1 us with VDDL absent: 1,150 to 1,215 uA
from VDD until VDDL rose at 2 us (supply_off_supply, at most 1 uA; 0.39 uA worst with the leaves'
schematics). With ls_up on its schematic less its three 20 fF wire loads and the rest extracted: 867 uA.
With ls_down or the latch on its schematic instead: unchanged.

**Cause.** Read from the circuit, not yet shown by a probe: with VDDL absent and IN low, MIN, MIP, MN1
and MN2 are all off, so nothing pulls x or y down; the cross-coupled MP1 and MP2 lift both to about
VDD - |Vtp| as VDD rises, and the output inverter (MOP 4/0.4, MON 2/0.45) conducts with its input there,
about 0.2 mA in each of the six ls_up. The schematic's estimated 20 fF on inb, x and y to VSS held them
low through a fast ramp and hid it; the drawn cell's nodes carry less to VSS.

**Fix.** Not made in this step: the whole-circuit benches keep the leaves' schematics with their wire
loads, and the leaves land drawn and judged alone (signoff/leaves.toml). ls_up needs a defined state with
VDDL absent (issue 15's VDDL-present level, which holds RANGE and TRIM in the VDD domain, or a pull on x
or y within ls_up), shown by the supply bench with ls_up extracted before the whole circuit takes the
drawn leaves.
