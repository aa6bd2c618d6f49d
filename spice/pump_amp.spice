* Two-stage buffer that holds the pump's dump node at vctrl
* An NMOS and a PMOS input pair share the first stage, because neither pair
* alone covers vctrl from 0.35 to 0.85 V at 1.08 V and -40 C. Both pairs work
* into diodes and are summed at x through mirrors, so neither pair's drain
* sits at x, whose level the output device sets.
.subckt pump_amp inp inn out iamp vdd vss

* BIAS
xnb iamp iamp vss vss sg13_lv_nmos w=2u l=1u ; bias sources 4 uA, about 0.35 V of VGS
xnt tn iamp vss vss sg13_lv_nmos w=1u l=1u ; NMOS pair tail, 2 uA
xnp pb iamp vss vss sg13_lv_nmos w=0.5u l=1u ; 1 uA into the PMOS bias diode
xpb pb pb vdd vdd sg13_lv_pmos w=1u l=1u
xpt tp pb vdd vdd sg13_lv_pmos w=2u l=1u ; PMOS pair tail, 2 uA

* NMOS PAIR
* Pairs run in weak inversion (gm/ID near 28 at 0.13 uA/um, nmos_gmid.csv).
* The PMOS diodes are wide, so their drains stay high enough for the pair's
* tail at vctrl 0.85 V on the slow corner.
xn1 a inn tn vss sg13_lv_nmos w=8u l=1u
xn2 a2 inp tn vss sg13_lv_nmos w=8u l=1u
xla a a vdd vdd sg13_lv_pmos w=8u l=1u ; 0.13 uA/um, weak inversion
xla2 a2 a2 vdd vdd sg13_lv_pmos w=8u l=1u

* PMOS PAIR
xp1 b2 inp tp vdd sg13_lv_pmos w=16u l=1u
xp2 b inn tp vdd sg13_lv_pmos w=16u l=1u
xmb b b vss vss sg13_lv_nmos w=1u l=2u
xmb2 b2 b2 vss vss sg13_lv_nmos w=1u l=2u

* TURN-AROUND MIRRORS
xcp c a2 vdd vdd sg13_lv_pmos w=8u l=1u
xcd c c vss vss sg13_lv_nmos w=1u l=2u
xdn d b2 vss vss sg13_lv_nmos w=1u l=2u
xdd d d vdd vdd sg13_lv_pmos w=8u l=1u

* SUMMING NODE
xlo x a vdd vdd sg13_lv_pmos w=8u l=1u
xdo x d vdd vdd sg13_lv_pmos w=8u l=1u
xmo x b vss vss sg13_lv_nmos w=1u l=2u
xco x c vss vss sg13_lv_nmos w=1u l=2u

* OUTPUT STAGE
* The sink runs 5 uA, so the stage still sources or sinks the pump's 3.4 uA
* of UP and DN difference at N = 20 on the fast corner.
xcs out x vdd vdd sg13_lv_pmos w=12u l=1u ; 0.4 uA/um, saturated with 0.23 V across it
xsink out iamp vss vss sg13_lv_nmos w=2.5u l=1u ; 5 uA

* COMPENSATION
* Miller capacitor with a nulling resistor above 1/gm of the output stage,
* which puts the zero in the left half-plane (phase margin 67 deg or more,
* cp_amp_loop). The shunt capacitor holds dump while a single pulse steers
* a pump current away from it.
xrz x z vss rppd w=0.5u l=48u ; 96 squares, about 25 kohm
xcc z out cap_cmim w=23.1u l=23.1u ; 0.8 pF
xcl out vss cap_cmim w=18.3u l=18.3u ; 0.5 pF
cwire_out out vss 10f ; dump route to the steering switches
.ends
