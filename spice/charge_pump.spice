* Current-steering charge pump, Icp = N x 1 uA from binary-weighted units
.subckt charge_pump up upb dn dnb n0 n1 n2 n3 n4 icp_up icp_dn vctrl dump vdd vss

* REFERENCE DIODES
* Units are W=2u L=2u PMOS and W=1u L=2u NMOS, moderate inversion at 1 uA
* (about 0.48 V and 0.33 V of VGS at typical, nmos_gmid.csv and pmos_gmid.csv)
* so they need only about 0.12 V of headroom. L=2u for output resistance and matching.
xpdio icp_up icp_up vdd vdd sg13_lv_pmos w=2u l=2u ; bias sinks 1 uA here
xndio icp_dn icp_dn vss vss sg13_lv_nmos w=1u l=2u ; bias sources 1 uA here

* GROUP ENABLE
* The weight bits switch the unit gates rather than a series device, because a
* series switch would eat the 0.23 V left at vctrl 0.85 V on the slow corner.
xinv0 nb0 n0 vdd vss sg13g2_inv_1
xinv1 nb1 n1 vdd vss sg13g2_inv_1
xinv2 nb2 n2 vdd vss sg13g2_inv_1
xinv3 nb3 n3 vdd vss sg13g2_inv_1
xinv4 nb4 n4 vdd vss sg13g2_inv_1

xgun0 gu0 n0 icp_up vss sg13_lv_nmos w=0.5u l=0.13u ; gate switches carry no DC current
xgup0 gu0 nb0 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo0 gu0 n0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; parks the gates at vdd when off
xgun1 gu1 n1 icp_up vss sg13_lv_nmos w=0.5u l=0.13u
xgup1 gu1 nb1 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo1 gu1 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgun2 gu2 n2 icp_up vss sg13_lv_nmos w=0.5u l=0.13u
xgup2 gu2 nb2 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo2 gu2 n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgun3 gu3 n3 icp_up vss sg13_lv_nmos w=0.5u l=0.13u
xgup3 gu3 nb3 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo3 gu3 n3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgun4 gu4 n4 icp_up vss sg13_lv_nmos w=0.5u l=0.13u
xgup4 gu4 nb4 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo4 gu4 n4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

xgdn0 gd0 n0 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp0 gd0 nb0 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo0 gd0 nb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; parks the gates at vss when off
xgdn1 gd1 n1 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp1 gd1 nb1 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo1 gd1 nb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgdn2 gd2 n2 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp2 gd2 nb2 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo2 gd2 nb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgdn3 gd3 n3 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp3 gd3 nb3 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo3 gd3 nb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgdn4 gd4 n4 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp4 gd4 nb4 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo4 gd4 nb4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* UP UNITS, 1 + 2 + 4 + 8 + 16
xu0a us gu0 vdd vdd sg13_lv_pmos w=2u l=2u
xu1a us gu1 vdd vdd sg13_lv_pmos w=2u l=2u
xu1b us gu1 vdd vdd sg13_lv_pmos w=2u l=2u
xu2a us gu2 vdd vdd sg13_lv_pmos w=2u l=2u
xu2b us gu2 vdd vdd sg13_lv_pmos w=2u l=2u
xu2c us gu2 vdd vdd sg13_lv_pmos w=2u l=2u
xu2d us gu2 vdd vdd sg13_lv_pmos w=2u l=2u
xu3a us gu3 vdd vdd sg13_lv_pmos w=2u l=2u
xu3b us gu3 vdd vdd sg13_lv_pmos w=2u l=2u
xu3c us gu3 vdd vdd sg13_lv_pmos w=2u l=2u
xu3d us gu3 vdd vdd sg13_lv_pmos w=2u l=2u
xu3e us gu3 vdd vdd sg13_lv_pmos w=2u l=2u
xu3f us gu3 vdd vdd sg13_lv_pmos w=2u l=2u
xu3g us gu3 vdd vdd sg13_lv_pmos w=2u l=2u
xu3h us gu3 vdd vdd sg13_lv_pmos w=2u l=2u
xu4a us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4b us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4c us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4d us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4e us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4f us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4g us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4h us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4i us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4j us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4k us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4l us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4m us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4n us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4o us gu4 vdd vdd sg13_lv_pmos w=2u l=2u
xu4p us gu4 vdd vdd sg13_lv_pmos w=2u l=2u

* DOWN UNITS, 1 + 2 + 4 + 8 + 16
xd0a ds gd0 vss vss sg13_lv_nmos w=1u l=2u
xd1a ds gd1 vss vss sg13_lv_nmos w=1u l=2u
xd1b ds gd1 vss vss sg13_lv_nmos w=1u l=2u
xd2a ds gd2 vss vss sg13_lv_nmos w=1u l=2u
xd2b ds gd2 vss vss sg13_lv_nmos w=1u l=2u
xd2c ds gd2 vss vss sg13_lv_nmos w=1u l=2u
xd2d ds gd2 vss vss sg13_lv_nmos w=1u l=2u
xd3a ds gd3 vss vss sg13_lv_nmos w=1u l=2u
xd3b ds gd3 vss vss sg13_lv_nmos w=1u l=2u
xd3c ds gd3 vss vss sg13_lv_nmos w=1u l=2u
xd3d ds gd3 vss vss sg13_lv_nmos w=1u l=2u
xd3e ds gd3 vss vss sg13_lv_nmos w=1u l=2u
xd3f ds gd3 vss vss sg13_lv_nmos w=1u l=2u
xd3g ds gd3 vss vss sg13_lv_nmos w=1u l=2u
xd3h ds gd3 vss vss sg13_lv_nmos w=1u l=2u
xd4a ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4b ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4c ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4d ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4e ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4f ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4g ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4h ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4i ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4j ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4k ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4l ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4m ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4n ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4o ds gd4 vss vss sg13_lv_nmos w=1u l=2u
xd4p ds gd4 vss vss sg13_lv_nmos w=1u l=2u

* STEERING
* The idle current flows into dump, which pump_amp holds at vctrl, so the
* source nodes do not move when a pulse starts.
xsuv vctrl upb us vdd sg13_lv_pmos w=2u l=0.13u ; about 1.5 kohm, 30 mV at 20 uA
xsud dump up us vdd sg13_lv_pmos w=2u l=0.13u
xsdv vctrl dn ds vss sg13_lv_nmos w=1u l=0.13u
xsdd dump dnb ds vss sg13_lv_nmos w=1u l=0.13u

cwire_us us vss 10f ; drains of 31 units
cwire_ds ds vss 10f
cwire_vctrl vctrl vss 10f ; route to the filter and the VCO
.ends
