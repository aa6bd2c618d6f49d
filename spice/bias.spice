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
* vco_floor and vco_unit source current into NMOS diodes inside vco_core.
xicpdn icp_dn pdiode vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; sources 1 uA
xiamp iamp pdiode vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ; sources 4 uA
xunit vco_unit pdiode vdd vdd sg13_lv_pmos w=3u l=2u ng=2 ; sources 3 uA, the DAC unit, sized for band 15 of the extracted core on the slow corner (vco_bands)
xfloor vco_floor pdiode vdd vdd sg13_lv_pmos w=3.3u l=2u ng=4 ; sources 3.3 uA, the floor reference, sized between band 0 at 0.35 V on ff at 1.08 V and 85 C and band 15 on the slow corner (vco_bands)
.ends
