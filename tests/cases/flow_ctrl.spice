* flow comparison test: the SPICE side of flow_routed.v

.subckt atrpga_ctrl vdd vss g0 g1 en tc0 tc1
xcore_code_inverter0_inverter g0 vss vss vdd vdd core_g_bar atrpga_ctrl_inv_2
xcore_term1_decode core_g_bar g1 vss vss vss vss vdd vdd tc1 atrpga_ctrl_nor4_1
xpair_sel_gate en core_g_bar vss vss vdd vdd tc0 atrpga_ctrl_nand2_4
.ends atrpga_ctrl
