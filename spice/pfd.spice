* Phase-frequency detector, two resettable flops with a delayed NAND reset
.subckt pfd ref fb en up upb dn dnb vdd vss

* FLOPS
xhi one vdd vss sg13g2_tiehi
xfu upq upqn ref one rstb vdd vss sg13g2_dfrbp_1
xfd dnq dnqn fb one rstb vdd vss sg13g2_dfrbp_1

* RESET PATH
* The delay keeps both outputs high long enough for the pump switches to reach
* full current at the slow corner, which removes the dead zone.
xna both upq dnq vdd vss sg13g2_nand2_1
xdl bothd both vdd vss sg13g2_dlygate4sd1_1 ; about 150 ps at typical
xen rstb bothd en vdd vss sg13g2_and2_1 ; held in reset while the loop is open

* OUTPUT DRIVERS
* True and complement come from matched paths so the steering pairs overlap little
xbu up upq vdd vss sg13g2_buf_2
xiu upb upq vdd vss sg13g2_inv_2
xbd dn dnq vdd vss sg13g2_buf_2
xid dnb dnq vdd vss sg13g2_inv_2

cwire_up up vss 5f ; route to the pump switches
cwire_upb upb vss 5f
cwire_dn dn vss 5f
cwire_dnb dnb vss 5f
.ends
