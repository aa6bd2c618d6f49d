.subckt bias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd vss
.ends
