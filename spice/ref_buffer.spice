* Reference squarer, two kit inverters
.subckt ref_buffer ref_in ref_out vdd vss
xi1 mid ref_in vdd vss sg13g2_inv_1 ; about 3 fF input, well under the 10 fF budget
xi2 ref_out mid vdd vss sg13g2_inv_2 ; drives the PFD clock and the logic receiver
cwire_mid mid vss 1f
cwire_out ref_out vss 5f ; route to the PFD and the logic
.ends
