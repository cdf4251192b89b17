* aldtri: analog top of the clock and carrier generator (hand-written SPICE, leaves only).
* Pins: VDD VSS EN RANGE TRIM4..TRIM0 CLK CLKB TRI. RANGE = 1: 500 kHz, RANGE = 0: 250 kHz.
* TRIM4..0: R5 code, 0 = lowest frequency, 31 = highest; geometric steps of 1.42%.
* The ladder's window and the range bank follow RANGE_Q, which the latch takes from RANGE at the start
* of each charge phase (F5). The ladder, the OTA and the core take ENQ, which the latch takes from EN at the
* same edge (F8-F11): a stop waits for the end of a discharge phase; EN enters only the latch.
* Every net between blocks carries an estimated 20 fF wire load until drawn.
.subckt aldtri VDD VSS EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CLKB TRI
* thresholds: VH0 ~ 3/4 VDD, VM = VDD/2, VL0 ~ 1/4 VDD, window per range
xlad  VDD VSS ENQ RANGE_Q VH0 VM VL0 ladder
* followers: VH and VL drive only comparator gates and the bank's static hold (F1)
xfn   VDD VSS VH0 VH IBFN follower_n
xfp   VDD VSS VL0 VL IBFP follower_p
* V-to-I: the OTA holds FB at VM, so Iref = VM/R5 = VDD/(2 R5)
xota  VDD VSS ENQ VM FB GATE ota_miller
* trim predecode, one-hot A (TRIM4:3) and B (TRIM2:0) to the tap switches in the core
xdec  VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A0 A1 A2 A3 B0 B1 B2 B3 B4 B5 B6 B7 trim_dec
xcore VDD VSS ENQ GATE FB A0 A1 A2 A3 B0 B1 B2 B3 B4 B5 B6 B7 RANGE_Q PH PHB VL TRI IBFN IBFP IBCN IBCP core
* comparators: S when TRI > VH, R when TRI < VL
xcn   VDD VSS TRI VH S IBCN ENQ comp_n
xcp   VDD VSS VL TRI R IBCP comp_p
* RS latch, range and ENQ flops, clock and phase drivers
xlat  VDD VSS EN S R RANGE CLK CLKB PH PHB RANGE_Q ENQ latch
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
* TRI's route from the drawn core to both comparators and the pin
Cw_TRI TRI VSS 20f
Cw_ENQ ENQ VSS 20f
Cw_A0 A0 VSS 20f
Cw_A1 A1 VSS 20f
Cw_A2 A2 VSS 20f
Cw_A3 A3 VSS 20f
Cw_B0 B0 VSS 20f
Cw_B1 B1 VSS 20f
Cw_B2 B2 VSS 20f
Cw_B3 B3 VSS 20f
Cw_B4 B4 VSS 20f
Cw_B5 B5 VSS 20f
Cw_B6 B6 VSS 20f
Cw_B7 B7 VSS 20f
.ends aldtri
