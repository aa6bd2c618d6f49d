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

* HEADROOM DETECTOR
* A starved stage is slow where vdd leaves little over Vtn + |Vtp|, which
* is ss at low supply and cold, and it speeds up as the thresholds fall
* with temperature. rhead sees vdd less one PMOS and two NMOS gate
* voltages in weak inversion, and what it conducts is taken from a 1 uA
* copy. The remainder is the boost added to the VCO references. It is
* largest on ss when cold and gone at tt and ff.
xhref hgate ndiode vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 1 uA, copy of the input
xhpdiode hgate hgate vdd vdd sg13_lv_pmos w={hpw} l={hpl} ng={hpng} ; weak inversion, so Vsg falls about 1.5 mV/K
xhn hsplit hgate hsource vss sg13_lv_nmos w={hnw} l={hnl} ng={hnng} ; weak inversion, as the diode
xhn2 hsource hsource hres vss sg13_lv_nmos w={hnw} l={hnl} ng={hnng} ; second threshold, places the knee at ss and cold
xrhead hres vss vss {rtype} w=0.5u l={rl} ; {rohms}, sets the slope of the boost
xhsource hsplit pdiode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; 1 uA, copy of the input
xhdiode hsplit hsplit vss vss sg13_lv_nmos w=1u l=4u ng=1 ; takes what xhn leaves of the 1 uA, long to keep xhn saturated
xhoff hsplit enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; static pull, smallest device

* VCO REFERENCES
* The VCO references have a PMOS diode of their own, fed by a copy of the
* input and by the boost, so the pump and amplifier copies keep their
* ratios.
xvref pvco ndiode vss vss sg13_lv_nmos w=4u l=2u ng=4 ; 4 uA, copy of the input, as into pdiode
xvboost pvco hsplit vss vss sg13_lv_nmos w={bw} l=4u ng={bng} ; copies the boost {bratio}
xpvco pvco pvco vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ; same density as pdiode
xpvcooff pvco en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static pull, smallest device
* vco_floor and vco_unit source current into NMOS diodes inside vco_core.
xunit vco_unit pvco vdd vdd sg13_lv_pmos w=3u l=2u ng=2 ; sources 3 uA, the DAC unit
xfloor vco_floor pvco vdd vdd sg13_lv_pmos w=3.3u l=2u ng=4 ; sources 3.3 uA, the floor reference
.ends
