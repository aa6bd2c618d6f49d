* Precharge of both filter capacitors to mid-rail
.subckt hold_switch hold en vctrl vc1 vdd vss

* ENABLE
xnh holdb hold en vdd vss sg13g2_nand2_1 ; divider and gates on only for hold and en
xih holdi holdb vdd vss sg13g2_inv_1

* MID-RAIL DIVIDER
xpt top holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ; about 100 ohm, small against the 18 kohm leg
xrt top mid vss rppd w=0.5u l=34.6u ; 69 squares, 18 kohm
xrb mid bot vss rppd w=0.5u l=34.6u ; 18 kohm, Thevenin 9 kohm
xnb bot holdi vss vss sg13_lv_nmos w=2u l=0.13u ; about 100 ohm

* TRANSMISSION GATES
* About 1 kohm each at mid-rail, so vctrl and C1 settle with tau near 130 ns
xn1 vctrl holdi mid vss sg13_lv_nmos w=2u l=0.13u
xp1 vctrl holdb mid vdd sg13_lv_pmos w=4u l=0.13u
xn2 vc1 holdi mid vss sg13_lv_nmos w=2u l=0.13u
xp2 vc1 holdb mid vdd sg13_lv_pmos w=4u l=0.13u

cwire_mid mid vss 5f
.ends
