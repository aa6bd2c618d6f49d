* Written by sizing/twocell.py from candidate/bias_twocell_template.spice
.subckt bias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd vss

* ENABLE
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic only, smallest devices
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* INPUT DIODE
* The switch opens the 10 uA path when en is low, and the diode gate is then
* grounded, so every NMOS output is off rather than floating. The input
* current then goes to vss through the standby sink, so the pin stays inside
* the supply whatever the source's compliance.
xinsw ibias en ndiode vss sg13_lv_nmos w=2u l=0.13u ; about 20 mV drop at 10 uA
xinsink ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ; standby sink, pin at 3 to 5 mV at 10 uA (vco_bands ibias_standby_v)
xindiode ndiode ndiode vss vss sg13_lv_nmos w=10u l=2u ng=10 ; 1 uA a 1 um finger, vgs 0.32 V and gm/ID 15, nmos_gmid.csv
xinoff ndiode enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; static pull, smallest device

* NMOS OUTPUTS
xicpup icp_up ndiode vss vss sg13_lv_nmos w=1u l=2u ng=1 ; one finger, sinks 1 uA from the pump diode
xpref pdiode ndiode vss vss sg13_lv_nmos w=4u l=2u ng=4 ; four fingers, 4 uA into the PMOS diode

* PMOS DIODE
xpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ; 1 uA a finger, vsg 0.55 V and gm/ID 8.7, pmos_gmid.csv
xpoff pdiode en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static pull, smallest device

* PMOS OUTPUTS
xicpdn icp_dn pdiode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; sources 1 uA
xiamp iamp pdiode vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ; sources 4 uA

* HEADROOM
* A starved ring at fixed current is slow where vdd leaves little over
* Vtn + |Vtp| (ss, low supply, cold), and there it speeds up with vdd and
* with temperature. Where the headroom is large (ff, high supply) it runs
* at about I/(C x vdd) and slows with vdd. Both cells below see vdd less
* about one PMOS and two NMOS gate voltages, and split a copy
* of the input by it, so every current stays a fraction of the input.
* In each cell one of the drops is an rppd, because three gate voltages
* moved with temperature about twice as far as the ring does.
xhref hgate ndiode vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 1 uA, copy of the input
xhpdiode hmid hmid vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; vdd - Vsg, weak inversion
xhshift hmid hgate vss rppd w=0.5u l=673u ; about 350 kohm, a drop in place of a second Vgs, flat in temperature
xnsrc ngate pdiode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; 1 uA, copy of the input
xngate ngate ngate nstack vss sg13_lv_nmos w=8u l=1u ng=4 ; Vgs, weak inversion
xnshift nstack vss vss rppd w=0.5u l=480u ; about 250 kohm, a drop in place of a second Vgs, flat in temperature
xhoff hsplit enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; static pulls, smallest devices
xloff lsplit en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* LOW-HEADROOM BOOST
* xhn conducts (vdd - Vsg - 2 Vgs)/R1 out of a 2 uA copy, and the rest is
* added to the VCO references. It is largest on ss when cold and at low
* supply, and gone at tt and ff.
xhsource hsplit pdiode vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ; copy of the input
xhn hsplit hgate hres vss sg13_lv_nmos w=8u l=1u ng=4 ; weak inversion, as the diodes
xrlow hres vss vss rppd w=0.5u l=40u ; about 21 kohm, sets the boost's slope, rppd for its small temperature coefficient
xhdiode hsplit hsplit vss vss sg13_lv_nmos w=2u l=8u ng=2 ; long, so that xhn stays saturated

* HIGH-HEADROOM TERM
* xlp conducts (vdd - Vsg - 2 Vgs)/R2 into a 2 uA sink, and xldiode
* sources the rest. The references get the sink's copy less xldiode's,
* which is the part that rises with vdd where the ring slows with it.
xlsink lsplit ndiode vss vss sg13_lv_nmos w=6u l=2u ng=6 ; copy of the input
xlp lsplit ngate lres vdd sg13_lv_pmos w=8u l=1u ng=4 ; weak inversion, as the diodes
xrhigh vdd lres vss rppd w=0.5u l=400u ; about 208 kohm, sets the term's slope
xldiode lsplit lsplit vdd vdd sg13_lv_pmos w=6u l=20u ng=6 ; takes what xlp leaves, long so that xlp stays saturated

* VCO REFERENCES
* The VCO references have a PMOS diode of their own, so the pump and
* amplifier copies keep their ratios.
xvref pvco ndiode vss vss sg13_lv_nmos w=2u l=2u ng=2 ; copy of the input
xvboost pvco hsplit vss vss sg13_lv_nmos w=2u l=8u ng=2 ; copies the boost
xvsink pvco ndiode vss vss sg13_lv_nmos w=6u l=2u ng=6 ; copies the sink
xvless pvco lsplit vdd vdd sg13_lv_pmos w=6u l=20u ng=6 ; returns xldiode's share
xpvco pvco pvco vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ; same density as pdiode
xpvcooff pvco en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static pull, smallest device
* vco_floor and vco_unit source current into NMOS diodes inside vco_core.
xunit vco_unit pvco vdd vdd sg13_lv_pmos w=3u l=2u ng=2 ; sources 3 uA, the DAC unit
xfloor vco_floor pvco vdd vdd sg13_lv_pmos w=3.3u l=2u ng=4 ; sources 3.3 uA, the floor reference
.ends
