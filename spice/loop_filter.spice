* Loop filter, series R and C1 with shunt C2
.subckt loop_filter vctrl vc1 vss
xr vctrl vc1 vss rppd w=0.5u l=125u ; 250 squares of 260 ohm, 65 kohm
* C1 of 13 pF is split in two because one cap_cmim may not exceed 5625 um2
xc1a vc1 vss cap_cmim w=65.8u l=65.8u ; 4330 um2 at 1.5 fF/um2, 6.5 pF
xc1b vc1 vss cap_cmim w=65.8u l=65.8u ; 6.5 pF
xc2 vctrl vss cap_cmim w=17.3u l=17.3u ; 300 um2, 0.45 pF
.ends
