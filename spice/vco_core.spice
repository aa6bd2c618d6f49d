.subckt vco_core vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd vss

* ENABLE
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic only, smallest devices
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* FLOOR
* bias sources 3.3 uA into vco_floor, and the floor copies it 10:4.
xfdiode vco_floor vco_floor vss vss sg13_lv_nmos w=4u l=1u ng=4 ; 0.8 uA/um from the 3.3 uA reference, nmos_gmid.csv
xfoff vco_floor enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; static pull, smallest device
xfloor sum vco_floor vss vss sg13_lv_nmos w=10u l=1u ng=10 ; 8.3 uA, 54 MHz with vctrl at 0 V at tt (vco_bands)

* V-TO-I
* The rppd degeneration sets most of the gain and keeps it close to linear.
* The wide input keeps vgs near threshold, so it still conducts at 0.40 V
* on the slow corner. The gate is the only load on vctrl.
xvsw sum en vi vss sg13_lv_nmos w=2u l=0.13u ; series switch, off with en low
xvi vi vctrl vdeg vss sg13_lv_nmos w=4u l=1u ; 0.2 to 3 uA/um, gm/ID 12 to 18, nmos_gmid.csv
xrdeg vdeg vss vss rppd w=0.5u l=68u ; 35 kohm, 82 MHz/V at mid-rail at tt (vco_bands)

* BAND DAC
* bias sources 3 uA into vco_unit. Each unit copies it 1:1, so band 15 of
* the extracted core reaches 236 MHz at 0.85 V on the slow corner. The
* switches are in the drains so that the unit gates stay settled while the
* code changes. A code change still kicks vco_unit through the unit drains,
* and the band frequency then settles with a time constant of several ns.
xudiode vco_unit vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2 ; 1.5 uA/um from the 3 uA unit, nmos_gmid.csv
xuoff vco_unit enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; static pull, smallest device
xsw0 sum band0 d0 vss sg13_lv_nmos w=1u l=0.13u ; below 10 mV drop at one unit
xsw1 sum band1 d1 vss sg13_lv_nmos w=2u l=0.13u ng=2 ; switch width follows the bit weight
xsw2 sum band2 d2 vss sg13_lv_nmos w=4u l=0.13u ng=4
xsw3 sum band3 d3 vss sg13_lv_nmos w=8u l=0.13u ng=8
xu0 d0 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2 ; unit, same as the diode
xu1a d1 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu1b d1 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu2a d2 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu2b d2 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu2c d2 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu2d d2 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu3a d3 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu3b d3 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu3c d3 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu3d d3 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu3e d3 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu3f d3 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu3g d3 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2
xu3h d3 vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2

* SUMMING DIODE
* Floor, V-to-I and DAC meet here. Every starving device copies it 1:1.
xsum sum sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; 0.6 to 3 uA/um over the bands, vsg at most 0.6 V at 1.08 V
xsumoff sum en vdd vdd sg13_lv_pmos w=1u l=0.13u ; pulls the large starve gate node up within a few ns

* NMOS STARVE BIAS
xpcopy nst sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; same as the summing diode
xndiode nst nst vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ; vgs 0.35 to 0.5 V over the bands, nmos_gmid.csv
xnoff nst enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; static pull, smallest device

* RING
* The starving devices match the diodes. The inverters are wide so that their
* own drive does not limit the stage current at the slow corner. Each node
* carries the next stage's gates, its own drains and a 10 fF cap_cmim, 26 to
* 29 fF over the corners at the trip point (stage_cap_min_ff, vco_bands).
xps1 ps1 sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 ; copy of the summing diode
xpi1 r1 r5 ps1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; 2:1 over the NMOS for equal edges
xni1 r1 r5 ns1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xns1 ns1 nst vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ; copy of the NMOS starve diode
xc1 vss r1 cap_cmim w=2.5u l=2.5u ; 9.8 fF, top plate on vss so that the node is the Metal5 plate under it

xps2 ps2 sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
xpi2 r2 r1 ps2 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xni2 r2 r1 ns2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xns2 ns2 nst vss vss sg13_lv_nmos w=4u l=0.5u ng=4
xc2 vss r2 cap_cmim w=2.5u l=2.5u

xps3 ps3 sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
xpi3 r3 r2 ps3 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xni3 r3 r2 ns3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xns3 ns3 nst vss vss sg13_lv_nmos w=4u l=0.5u ng=4
xc3 vss r3 cap_cmim w=2.5u l=2.5u

xps4 ps4 sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
xpi4 r4 r3 ps4 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xni4 r4 r3 ns4 vss sg13_lv_nmos w=4u l=0.13u ng=2
xns4 ns4 nst vss vss sg13_lv_nmos w=4u l=0.5u ng=4
xc4 vss r4 cap_cmim w=2.5u l=2.5u

xps5 ps5 sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8
xpi5 r5 r4 ps5 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xni5 r5 r4 ns5 vss sg13_lv_nmos w=4u l=0.13u ng=2
xns5 ns5 nst vss vss sg13_lv_nmos w=4u l=0.5u ng=4
xc5 vss r5 cap_cmim w=2.5u l=2.5u

* STOP STATE
* With en low the starving devices are off and these pulls hold every node
* at a rail, so none floats and vco_out stays high. An odd ring has no
* consistent static state, so r4 and r5 are both held low.
xstop1 r1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; smallest device, under 1 fF on the node
xstop2 r2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; same size on every node
xstop3 r3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xstop4 r4 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xstop5 r5 enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* TAP
xtapn vco_out r5 vss vss sg13_lv_nmos w=0.5u l=0.13u ; small, 1.5 fF extra on r5
xtapp vco_out r5 vdd vdd sg13_lv_pmos w=1u l=0.13u ; 2:1 for a mid-rail threshold
.ends
