* Unity-gain buffer that holds the pump's dump node at vctrl
* An NMOS and a PMOS five-transistor stage share the output, because neither
* pair alone covers vctrl from 0.35 to 0.85 V at 1.08 V and -40 C.
.subckt pump_amp inp inn out iamp vdd vss

* BIAS
xnb iamp iamp vss vss sg13_lv_nmos w=2u l=1u ; bias sources 4 uA, about 0.35 V of VGS
xnt tn iamp vss vss sg13_lv_nmos w=2u l=1u ; NMOS stage tail, 4 uA
xnp pb iamp vss vss sg13_lv_nmos w=2u l=1u ; 4 uA into the PMOS bias diode
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u
xpt tp pb vdd vdd sg13_lv_pmos w=4u l=1u ; PMOS stage tail, 4 uA

* NMOS STAGE
* Pairs run in weak inversion (gm/ID near 20, nmos_gmid.csv) for gm at 2 uA
xn1 a inp tn vss sg13_lv_nmos w=8u l=1u
xn2 out inn tn vss sg13_lv_nmos w=8u l=1u
xla a a vdd vdd sg13_lv_pmos w=2u l=2u ; L=2u for gain, mirror pole stays above 200 MHz
xlo out a vdd vdd sg13_lv_pmos w=2u l=2u

* PMOS STAGE
xp1 b inp tp vdd sg13_lv_pmos w=16u l=1u
xp2 out inn tp vdd sg13_lv_pmos w=16u l=1u
xmb b b vss vss sg13_lv_nmos w=1u l=2u
xmo out b vss vss sg13_lv_nmos w=1u l=2u

* COMPENSATION
* The output is the only high-impedance node, so a shunt cap sets the
* dominant pole, near 20 MHz of unity gain with both stages active.
xcc out vss cap_cmim w=25.8u l=25.8u ; 1 pF
cwire_out out vss 10f ; dump route to the steering switches
.ends
