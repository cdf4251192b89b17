* aldtri: analog top of the clock and carrier generator (hand-written SPICE, leaves only).
* Pins: VDD VSS EN RANGE TRIM4..TRIM0 CLK CLKB TRI. RANGE = 1: 500 kHz, RANGE = 0: 250 kHz.
* TRIM4..0: R5 code, 0 = lowest frequency, 31 = highest; geometric steps of 1.42%.
* The ladder's window and the range bank follow RANGE_Q, which the latch takes from RANGE at the start
* of each charge phase (F5). Every net between blocks carries an estimated 20 fF wire load until drawn.
.subckt aldtri VDD VSS EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CLKB TRI
* thresholds: VH0 ~ 3/4 VDD, VM = VDD/2, VL0 ~ 1/4 VDD, window per range
xlad  VDD VSS EN RANGE_Q VH0 VM VL0 ladder
* followers: VH and VL drive only comparator gates and the bank's static hold (F1)
xfn   VDD VSS VH0 VH IBFN follower_n
xfp   VDD VSS VL0 VL IBFP follower_p
* V-to-I: the OTA holds FB at VM, so Iref = VM/R5 = VDD/(2 R5)
xota  VDD VSS EN VM FB GATE ota_miller
xcore VDD VSS EN GATE FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE_Q PH PHB VL TRI IBFN IBFP IBCN IBCP core
* comparators: S when TRI > VH, R when TRI < VL
xcn   VDD VSS TRI VH S IBCN comp_n
xcp   VDD VSS VL TRI R IBCP comp_p
* RS latch, range flop, clock and phase drivers
xlat  VDD VSS EN S R RANGE CLK CLKB PH PHB RANGE_Q latch
* estimated wire loads, 20 fF per net between blocks, removed once drawn
Cw_VH0 VH0 VSS 20f
Cw_VM VM VSS 20f
Cw_VL0 VL0 VSS 20f
Cw_VH VH VSS 20f
Cw_VL VL VSS 20f
Cw_GATE GATE VSS 20f
Cw_FB FB VSS 20f
Cw_IBFN IBFN VSS 20f
Cw_IBFP IBFP VSS 20f
Cw_IBCN IBCN VSS 20f
Cw_IBCP IBCP VSS 20f
Cw_S S VSS 20f
Cw_R R VSS 20f
Cw_PH PH VSS 20f
Cw_PHB PHB VSS 20f
Cw_RANGE_Q RANGE_Q VSS 20f
.ends aldtri
