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

* HEADROOM SENSE
* A starved ring at fixed current is slow where vdd leaves little over
* Vtn + |Vtp| (ss, low supply, cold), and there it speeds up with vdd and
* with temperature. Where the headroom is large (ff, high supply) it runs
* at about I/(C x vdd) and slows as vdd rises. Two cells measure the same
* headroom, vdd less a PMOS and an NMOS gate voltage and a fixed drop, and
* split a copy of the input by it, so every current stays a copy or a
* part of one. The fixed drop is an rppd, because a third gate voltage
* in its place moved the cells twice as far with temperature as the ring.
xhref hgate ndiode vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 1 uA, copy of the input
xhpdiode hmid hmid vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ; weak inversion, Vsg falls with temperature as the ring's thresholds do
xhshift hmid hgate vss rppd w=0.5u l=673u ; about 350 kohm, 0.35 V at 1 uA, places the knee at ss and cold
xnsrc ngate pdiode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; 1 uA, copy of the input
xngate ngate ngate nstack vss sg13_lv_nmos w=8u l=1u ng=4 ; weak inversion, as xhpdiode
xnshift nstack vss vss rppd w=0.5u l=480u ; about 250 kohm, places the knee between tt and ff
xhoff hsplit enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; static pulls, smallest devices
xloff lsplit en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* LOW-HEADROOM BOOST
* xhn takes (hgate - Vgs)/R from a 2 uA copy, and xhdiode keeps the rest,
* which is added to the VCO references. The boost falls as vdd or the
* temperature rises, and it is gone at tt and ff.
xhsource hsplit pdiode vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ; 2 uA, copy of the input
xhn hsplit hgate hres vss sg13_lv_nmos w=8u l=1u ng=4 ; weak inversion, as the sense diodes
xrlow hres vss vss rppd w=0.5u l=40u ; about 21 kohm, sets the boost's slope
xhdiode hsplit hsplit vss vss sg13_lv_nmos w=1u l=4u ng=1 ; long, so that xhn stays saturated, and short enough to settle within 0.2 us

* HIGH-HEADROOM TERM
* xlp passes (vdd - Vsg - ngate)/R into a 6 uA sink and xldiode supplies
* the rest. The references get the sink's copy less xldiode's, which is
* xlp's current, rising with vdd where the ring slows with it.
xlsink lsplit ndiode vss vss sg13_lv_nmos w=6u l=2u ng=6 ; 6 uA, copy of the input
xlp lsplit ngate lres vdd sg13_lv_pmos w=8u l=1u ng=4 ; weak inversion, as the sense diodes
xrhigh vdd lres vss rppd w=0.5u l=400u ; about 208 kohm, sets the term's slope
xldiode lsplit lsplit vdd vdd sg13_lv_pmos w=1.5u l=5u ng=1 ; long, so that xlp stays saturated, and short enough to settle within 0.2 us

* VCO REFERENCES
* The VCO references have a PMOS diode of their own, so the pump and
* amplifier copies keep their ratios.
xvref pvco ndiode vss vss sg13_lv_nmos w=2u l=2u ng=2 ; 2 uA, copy of the input
xvboost pvco hsplit vss vss sg13_lv_nmos w=1u l=4u ng=1 ; copies the boost 1:1
xvsink pvco ndiode vss vss sg13_lv_nmos w=6u l=2u ng=6 ; copies the 6 uA sink
xvless pvco lsplit vdd vdd sg13_lv_pmos w=1.5u l=5u ng=1 ; returns xldiode's share
xpvco pvco pvco vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ; about 4 uA at tt, as pdiode, so the outputs keep their sizes
xpvcooff pvco en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static pull, smallest device
* vco_floor and vco_unit source current into NMOS diodes inside vco_core.
xunit vco_unit pvco vdd vdd sg13_lv_pmos w=3u l=2u ng=2 ; sources 3 uA at tt, the DAC unit
xfloor vco_floor pvco vdd vdd sg13_lv_pmos w=3.3u l=2u ng=4 ; sources 3.3 uA at tt, the floor reference
.ends
