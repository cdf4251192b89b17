* the IP: the analog top behind level shifters, 1.2 V control side
.subckt aldtri_ip VDD VDDL VSS EN_L RANGE_L TRIM_L4 TRIM_L3 TRIM_L2 TRIM_L1 TRIM_L0 CLK CLKB TRI CLK_L
* 1.2 V controls up to VDD: static levels from the register block; EN's shifter reads low while VDDL is
* absent, refreshed by CLK in each discharge phase (F15, F22)
xlen  VDD VDDL VSS EN_L CLK EN ls_en
xlrg  VDD VDDL VSS RANGE_L RANGE ls_up
xlt4  VDD VDDL VSS TRIM_L4 TRIM4 ls_up
xlt3  VDD VDDL VSS TRIM_L3 TRIM3 ls_up
xlt2  VDD VDDL VSS TRIM_L2 TRIM2 ls_up
xlt1  VDD VDDL VSS TRIM_L1 TRIM1 ls_up
xlt0  VDD VDDL VSS TRIM_L0 TRIM0 ls_up
* analog top
xtop  VDD VSS EN RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CLKB TRI aldtri
* CLK back down for status
xlck  VDDL VSS CLK CLK_L ls_down
* estimated wire loads, 20 fF per net, removed once drawn
* pins to their shifters
Cw_EN_L EN_L VSS 20f
Cw_RANGE_L RANGE_L VSS 20f
Cw_TRIM_L4 TRIM_L4 VSS 20f
Cw_TRIM_L3 TRIM_L3 VSS 20f
Cw_TRIM_L2 TRIM_L2 VSS 20f
Cw_TRIM_L1 TRIM_L1 VSS 20f
Cw_TRIM_L0 TRIM_L0 VSS 20f
* shifters to the analog top
Cw_EN EN VSS 20f
Cw_RANGE RANGE VSS 20f
Cw_TRIM4 TRIM4 VSS 20f
Cw_TRIM3 TRIM3 VSS 20f
Cw_TRIM2 TRIM2 VSS 20f
Cw_TRIM1 TRIM1 VSS 20f
Cw_TRIM0 TRIM0 VSS 20f
* CLK's spur to ls_down, and CLK_L to its pin
Cw_CLK CLK VSS 20f
Cw_CLK_L CLK_L VSS 20f
.ends aldtri_ip
