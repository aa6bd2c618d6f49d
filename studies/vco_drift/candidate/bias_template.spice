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

* VCO REFERENCES
* The VCO references have a PMOS diode of their own, so the pump and
* amplifier copies keep their ratios. The diode's source sits on rdeg, so
* every output has I x R more gate drive than the diode. In weak inversion
* that is a gain of exp(I R / n Ut), which falls as Ut rises and cancels
* part of the ring's drift at fixed current.
xvref pvco ndiode vss vss sg13_lv_nmos w=1u l=2u ng=1 ; 1 uA, copy of the input
xrdeg vdd psrc vss rppd w=1u l={length} ; {ohms}, {drop} at 1 uA
xpvco pvco pvco psrc vdd sg13_lv_pmos w={dwidth} l=2u ng={dfingers} ; 0.1 uA a square, weak inversion
xpvcooff pvco en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; static pull, smallest device
* vco_floor and vco_unit source current into NMOS diodes inside vco_core.
xunit vco_unit pvco vdd vdd sg13_lv_pmos w={uwidth} l=2u ng={ufingers} ; sources 3 uA, the DAC unit
xfloor vco_floor pvco vdd vdd sg13_lv_pmos w={fwidth} l=2u ng={ffingers} ; sources 3.3 uA, the floor reference
.ends
