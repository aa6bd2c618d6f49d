.subckt ref_buffer ref_in ref_out vdd vss
.ends
